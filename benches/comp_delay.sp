* cerslope comparator delay bench
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/level_down.sp

* supplies, the comparators on their own source for comp_ua
Vdda vdda 0 {vdd}
Vbias_supply vbias 0 {vdd}
Vddd vddd 0 {vddd}

* nominal ramp, 93.75 mV/us from 0.25 V to 1.55 V
Vramp ramp 0 dc 0.25 pwl(0 0.25 13.8667u 1.55)
Rramp ramp inn 1k

* held inputs
V032 src_032 0 0.32
V060 src_060 0 0.6
V090 src_090 0 0.9
V120 src_120 0 1.2
V148 src_148 0 1.48
R032 src_032 inp_032 1k
R060 src_060 inp_060 1k
R090 src_090 inp_090 1k
R120 src_120 inp_120 1k
R148 src_148 inp_148 1k

* comparators, each biased by its own 1.875 uA and loaded by level_down and a kit buffer
I032 vbias ibias_032 1.875u
I060 vbias ibias_060 1.875u
I090 vbias ibias_090 1.875u
I120 vbias ibias_120 1.875u
I148 vbias ibias_148 1.875u
X032 inp_032 inn ibias_032 0 out_032 vdda 0 comparator
X060 inp_060 inn ibias_060 0 out_060 vdda 0 comparator
X090 inp_090 inn ibias_090 0 out_090 vdda 0 comparator
X120 inp_120 inn ibias_120 0 out_120 vdda 0 comparator
X148 inp_148 inn ibias_148 0 out_148 vdda 0 comparator
Xdown_032 out_032 comp_032 vddd 0 level_down
Xdown_060 out_060 comp_060 vddd 0 level_down
Xdown_090 out_090 comp_090 vddd 0 level_down
Xdown_120 out_120 comp_120 vddd 0 level_down
Xdown_148 out_148 comp_148 vddd 0 level_down
Xbuf_032 logic_032 comp_032 vddd 0 sg13g2_buf_1
Xbuf_060 logic_060 comp_060 vddd 0 sg13g2_buf_1
Xbuf_090 logic_090 comp_090 vddd 0 sg13g2_buf_1
Xbuf_120 logic_120 comp_120 vddd 0 sg13g2_buf_1
Xbuf_148 logic_148 comp_148 vddd 0 sg13g2_buf_1

.control
set num_threads=1
save ramp vdda out_032 out_060 out_090 out_120 out_148 i(Vdda)

* Every operating point here needs gmin stepping, so skip the plain Newton
* attempt. The first point of a trip sweep holds one comparator close to its
* trip with level_down and the buffer behind it, and that point only
* converges with 10 GOhm from every node to ground (below 0.2 nA, a few uV
* at the input).
option noopiter rshunt=1e10

tran 20n 13.8667u
set ramp_plot = $curplot
let half = v(vdda)[0] / 2
set half = "$&half"

* comparator supply before the first trip, with every output high, and
* after the last one, with every output low
let supply = 1
meas tran supply avg i(Vdda) from=100n to=400n
let comp_ua_before = -supply / 5 * 1e6
let supply_after = 1
meas tran supply_after avg i(Vdda) from=13.45u to=13.85u
let comp_ua_after = -supply_after / 5 * 1e6

let delays = vector(5)
let offsets = vector(5)
let index = 0
let failed = 0
foreach point 032 060 090 120 148

  * Static trip point in two sweeps, the last in 10 uV steps. The delay is
  * positive, so the trip lies below the ramp at the output edge, by less
  * than 6 mV for any delay up to 64 ns.
  setplot $ramp_plot
  let edge = -1
  meas tran edge when v(out_$point)=$half fall=1
  let late = -1
  meas tran late find v(ramp) at=edge
  let low = late - 6m
  let high = late + 0.2m
  set low = "$&low"
  set high = "$&high"
  dc Vramp $low $high 0.2m
  let coarse = -1
  meas dc coarse when v(out_$point)=$half fall=1
  let low = coarse - 0.2m
  let high = coarse + 0.2m
  set low = "$&low"
  set high = "$&high"
  dc Vramp $low $high 10u
  let trip = -1
  meas dc trip when v(out_$point)=$half fall=1
  set trip = "$&trip"

  * delay on the ramp past the trip point
  setplot $ramp_plot
  let cross = -1
  meas tran cross when v(ramp)=$trip rise=1
  if $trip < 0 or cross < 0 or edge < 0
    echo "error: no trip point, ramp crossing or output edge for comparator $point"
    let failed = failed + 1
  end
  let delays[index] = (edge - cross) * 1e9
  let offsets[index] = ($trip - $point / 100) * 1e3
  let index = index + 1
end

* A failed meas keeps the 1 set above, so a positive supply means no figure.
if supply > 0 or supply_after > 0
  echo "error: no supply current before the first trip or after the last"
  let failed = failed + 1
end
if failed > 0
  quit 1
end

let index = 0
let worst = 0
foreach point 032 060 090 120 148
  let delay = delays[index]
  echo "delay_ns = $&delay"
  echo "delay_{$point}_ns = $&delay"
  let offset = offsets[index]
  echo "offset_{$point}_mv = $&offset"
  if abs(offsets[index]) > abs(worst)
    let worst = offsets[index]
  end
  let index = index + 1
end
echo "offset_mv = $&worst"
echo "comp_ua = $&comp_ua_before"
echo "comp_ua = $&comp_ua_after"
echo "comp_ua_before = $&comp_ua_before"
echo "comp_ua_after = $&comp_ua_after"
.endc
.end
