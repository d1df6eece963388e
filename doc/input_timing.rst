Input timing
============

Once the latch has decided, the diode equalizer shorts the preamplifier's K-mirror diode nodes and folding nodes
until the clock falls (10 ns after the rising edge at 50 % duty). If a large input is still at the pins when the
equalizer releases them, the b half of the input pair cuts off again and its diode node cannot recover before the
next rising edge, so a small input of the other sign that follows is decided wrongly. The input must therefore change
to its next value before the clock falls.

Requirement
-----------

The input must change to its next value no later than 8 ns after the rising edge of the clock, and 2 ns before the
clock falls, driven through 1 kohm with a 100 ps edge as in the benches. At every corner and both common modes the
small decisions are right when the input changes up to 9 ns after the edge. The first wrong ones come at 10 ns, when
the clock falls, and at 11 ns at sf_m40C_1v98. The requirement is 1 ns earlier than the latest change time that is
right everywhere.

Sweep
-----

Bench ``input_timing`` drives the whole analog macro at trim code 16 from 1 kohm sources, with the 50 MHz clock
through 1 kohm and 100 ps edges and 20 fF on each output. Each case holds a large input for one cycle, steps to a
small input of the other sign at the change time after the rising edge that decides the large one, and reads the
small decision 9 ns after the next rising edge. The cases are +300 mV then -1 mV and -300 mV then +1 mV, with change
times from 4 to 15 ns in steps of 1 ns. Each case begins with a cycle at the small input that the case before left,
so every case has the same history. The change time is the start of the source's 100 ps step. Through 1 kohm the
pins come within 0.1 mV of the new input about 4.5 ns later, in a rerun of the deck of fs_085C_1v62 and vcm 0.3 V
that wrote its waveforms.

Each cell counts the wrong decisions of the two cases at that change time. Where only one is wrong, at 10 ns, it is
the +1 mV decision after -300 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - 4 ns
     - 5 ns
     - 6 ns
     - 7 ns
     - 8 ns
     - 9 ns
     - 10 ns
     - 11 ns
     - 12 ns
     - 13 ns
     - 14 ns
     - 15 ns
   * - tt_027C_1v80
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
   * - tt_027C_1v80
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ss_m40C_1v62
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ss_m40C_1v62
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ff_085C_1v98
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ff_085C_1v98
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - fs_085C_1v62
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - fs_085C_1v62
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - sf_m40C_1v98
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
   * - sf_m40C_1v98
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2

The table comes from runs of 2026-12-25 of ``signoff sim signoff/lilvane.toml input_timing --corner CORNER --at
vcm=VCM -j 1 --out build/input_timing/CORNER_vcmVCM``, the commands that ``make input_timing`` runs, each corner at
its own temperature. The core (preamplifier, latch and SR stage) is the extracted layout, and the bias, trim DAC and
test switches are their schematics. Each run took about 35 s of CPU time, extraction included.

Fast mode
---------

The input must change to its next value no later than 2 ns after the rising edge in fast mode, at 100 MHz. The same
bench with ``fast=1`` runs a 10 ns period, steps to the large input 2.5 ns after the first edge, sweeps the change time
from 1 to 6.5 ns in steps of 0.5 ns and reads each small decision 4.5 ns after its edge. At every corner and both
common modes the small decisions are right when the input changes up to 2.5 ns after the edge. The first wrong ones
come at 3 ns at fs_085C_1v62 and at ss_m40C_1v62 with vcm 0.6 V, and the requirement is one step earlier than the
latest change time that is right everywhere. It leaves no time between the decision, valid up to 2.2 ns after the
edge at the slow corner, and the input change, so fast mode's input window is open.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - 1 ns
     - 1.5 ns
     - 2 ns
     - 2.5 ns
     - 3 ns
     - 3.5 ns
     - 4 ns
     - 4.5 ns
     - 5 ns
     - 5.5 ns
     - 6 ns
     - 6.5 ns
   * - tt_027C_1v80
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - tt_027C_1v80
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ss_m40C_1v62
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ss_m40C_1v62
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ff_085C_1v98
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ff_085C_1v98
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - fs_085C_1v62
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - fs_085C_1v62
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - sf_m40C_1v98
     - 0.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 2
     - 2
     - 2
     - 2
   * - sf_m40C_1v98
     - 0.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2

The table comes from runs of 2026-12-26 of ``signoff sim signoff/lilvane.toml input_timing --corner CORNER --at
vcm=VCM --at fast=1 -j 1 --out build/input_timing_fast/CORNER_vcmVCM``, the commands that ``make input_timing_fast``
runs, each corner at its own temperature, on the extracted core with the bias, trim DAC and test switches as
schematics. The fast pin was driven high but did not yet reach the latch and SR stage, so the sweep shows the normal
latch at 100 MHz. Each run took about 22 s of CPU time. A rerun of the deck at fs_085C_1v62 and vcm 0.3 V with
``fast=0`` gave the 50 MHz row of the table above again.

Function bench
--------------

Bench ``function`` changes every input of its normal decisions 8 ns after the rising edge, so the small decisions
after +50, -50, +300 and -300 mV meet the requirement at its limit. It still reads each decision 9 ns after its
edge. In the rerun with waveforms the outputs stay within 6 mV of their rails from an input change at 8 or 9 ns
until 1 ns after the clock's fall, so the read takes the decision of its own edge. On 2026-12-25
``signoff sim signoff/lilvane.toml function --corner CORNER --at vcm=VCM -j 1`` gave 0 errors at tt_027C_1v80 and fs_085C_1v62 with vcm 0.3 V and at ss_m40C_1v62 with vcm 0.6 V.
These runs also use the extracted core with the bias, trim DAC and test switches as schematics, and the counter
runs through d_cosim.
