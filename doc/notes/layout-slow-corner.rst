Extracted core at the slow corner
=================================

This note covers the previous layout of the core, drawn for the first
pulse generator and driver. The note on the transmitter core layout gives
the wiring and the slow-corner figures of the current one.

The extracted core of that layout reads every bit at the slow corner,
and the core alone meets the near-end swing rows at slow and cold. The
figures below name the run that made them, and each comes from the layout
extracted by the sign-off tool.

===================================  =============  =========  =========
Figure                               Run            Extracted  Schematic
===================================  =============  =========  =========
prbs7 errors at slow                 l2-prbs7-slow  0          0
prbs7 delay_ns at slow               l2-prbs7-slow  3.642      2.853
prbs7 stage_share_ns at slow         l2-prbs7-slow  1.018      0.382
prbs7 stage_pullup_ns at slow        l2-prbs7-slow  1.686      1.059
least near-end swing at slow, mV     l2-txcore      433.7      not run
least near-end swing at cold, mV     l2-txcore      411.8      not run
===================================  =============  =========  =========

The prbs7 figures are from ``signoff sim signoff/sagrel.toml prbs7 --corner
slow --samples 0`` (run ``l2-prbs7-slow``, and ``l2-prbs7-sch-slow`` with
``--schematic``). The swing figures are from ``signoff run
signoff/txcore.toml`` (run ``l2-txcore``).

The delay at slow is 0.79 ns longer than on the schematic, and the share and
pull-up stages each read about 0.63 ns more than on the schematic.
pass_on and pass_off, which end the share and start the pull-ups, carry 22
and 24 fF, and pass_off is driven by an inverter of 0.6 um and 1.5 um. The
sizes that would help are listed in the note on the wiring load.

Earlier layout
--------------

With the second layout of the core, drawn for the first pulse generator and
driver, ``signoff sim signoff/sagrel.toml prbs7 --corner slow`` stopped in the
measurement with 36 transitions reaching rxout a bit period or more late, and
the core alone missed the near-end swing at slow and cold (137.8 mV and
127.1 mV against 200 mV). A rising data edge turned the line_p pull-up gate
on 3.35 ns after the d pin, against 1.41 ns on the schematic, because the dd
nets and pass_off each carried 28 to 44 fF of wiring.
