vlnggen and SystemVerilog sources
=================================

ngspice's vlnggen script names the co-simulation library after the first
argument that ends in ``.v``. With only ``.sv`` sources it wrote the library as
a hidden file ``.so`` beside an object folder called ``_obj_dir``, and a model
line pointing at ``cerslope_cosim.so`` then found nothing. The script also
exits with status 0 when Verilator fails.

The build in ``rtl/rules.mk`` therefore links the wrapper into ``build/cosim``
as ``cerslope_cosim.v`` (Verilator parses it as SystemVerilog all the same) and
checks that ``build/cosim/cerslope_cosim.so`` exists afterwards.

d_cosim hands a vector port over most significant bit first. The instance
lists ``[comp rst_n clk]`` for ``din[2:0]`` and
``[code7 ... code0 over valid charge reset sample]`` for ``dout[12:0]``.
