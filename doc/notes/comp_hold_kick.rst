Comparator kick on the held input
=================================

With the ramp on the diode side the hold device drains into the first node, which rises by about 0.7 V as the ramp nears the trip. Through the device's overlap, and through the channel that forms as it turns on, that lifts a 2 pF hold before the comparator decides. An 88/1 pair, tried for its lower offset (0.90 mV against 1.10 mV), lifted the hold by 9.5, 10.7 and 12.5 mV at 0.6, 0.9 and 1.5 V, against 2.5, 3.7 and 5.9 mV for the previous comparator. In the span bench at the slow corner the 1.50 V comparator then fell only 72 ns before the last decision edge, against 155 ns before.

The kick grows with the hold device's area, so the pair is back at 44 um2 (6.3 to 7.0 mV of kick). In 16 samples at every corner the span rows hold with 3 sigma bounds of 43.7 to 133.9 ns at the bottom and at least 85.6 ns at the top, against 29.9 to 116.7 ns and 49.7 ns with the previous comparator. A 60/1 pair brings the 16-sample offset sigma at 1.2 V from 1.64 to 1.44 mV at typical, but it kicks 7.8 to 9.3 mV and leaves 35 ns at the top, and one of its 48 span runs stopped on a time step too small.

The kick figures are from a standalone transient of one comparator with its held input on 2 pF at typical. The span figures are from ``signoff sim signoff/cerslope.toml span --samples 16`` on this branch's frame, with 100 Ohm behind vstart.
