Design failures
===============

Each failure met while building Lilvane, with its cause and its fix. Figures come from the block benches named in each
note, on the schematic at the typical corner unless the note says otherwise.

Preamplifier
------------

Memory after a 300 mV input
   About 0.52 mV of the old decision remained 15 ns after +300 mV (bench ``preamp_block``). The cut-off diode of the
   K mirror decays and needs about three time constants to recover, and the folding node's slew couples into the
   diode node through the gate-drain capacitance of M3a. A keep-alive current of 3.5 uA into each diode node and a
   diode length of 0.8 um instead of 1 um brought it to 0.155 mV.

Clamps against the overdrive memory
   Diode clamps from the folding nodes to vss, back-to-back clamps between foldp and foldn, and a clamp between ap
   and an each moved the memory by 15 % or less, and one made it worse. None is used.

Narrow-width effect in the DAC reference
   A DAC reference drawn as one 1.78 um pfet_01v8 gave 1.5 times its width share of the tail current. The reference
   is now one 2 um finger like the tail's fingers, with the ratio set by equal NMOS fingers (8 to 11).

Starved common-mode device
   The load device on the resistor midpoint carried only 70 nA, because the cascode current is below the planned
   32 uA once the DAC takes its share. The fixed load was resized from simulation (33 / 2).

Transconductance below plan
   Gm is 1.12 mS, not 1.4 mS. gm/I is about 16.7 /V rather than 17.5, the a and b halves split 21.7 to 18.2 uA, and
   about 8 % is lost to the output conductance at the folding nodes. The gain is 22 rather than 28, and the DAC
   ratio N was set to 176 from the simulated step.

Trim step too large when hot and fast
   The step reached 1.34 mV at ff, 85 C and vcm 0.3, and the range at ss, -40 C was 9.6 mV (bench ``trimdac_block``
   at each corner and temperature end). With the wells on the common source the b halves of the input pair sat near
   triode at low common mode, so Gm fell when hot and fast, and the DAC reference ratio moved with the drain voltage
   of its mirror. The wells now sit on vdd, the load resistors are 28 um long for a gain of 31, the K mirrors use
   16 / 1 diodes, and the reference mirror is cascoded. The same bench now gives steps of 0.70 to 0.95 mV and
   ranges of 10.8 to 14.8 mV.

No model bin for a short low-threshold PMOS
   pfet_01v8_lvt at L 0.15 um has no model bin, so the DAC switches did not simulate. They use L 0.35 um.

Input pair out of saturation at fs, 85 C
   At fs, 85 C, 1.62 V and vcm 0.3 V the b halves of the input pair had 81 mV of drain voltage against 96 mV of
   saturation voltage (bench ``headroom``, -15 mV of margin), because the fast pfet_01v8_lvt puts the common source at
   0.64 V while the slow K-mirror diode sat at 0.56 V. The loads were in triode and the common-mode device was off.
   The step reached 1.29 mV. The diodes are now five times wider for their length, which puts them about 70 mV lower,
   and the folding nodes are set by a resistor rather than a triode device, so they stay near 0.2 V at every
   temperature instead of rising to 0.37 V when hot and eating the mirror cascodes' drain voltage.

Mirror cascodes at high-resistance corners
   With the folding-node level set by a res_high_po resistor, fast NMOS with high-resistance passives at 85 C left
   M11 and M12 with 40 mV of margin (bench ``headroom`` at the crossing ``ff_085C_1v98_rchigh``). The resistor was
   shortened from 25 to 21 um, which gives 84 mV there and at least 85 mV at the low-resistance crossing.

Offset against memory in the K mirrors
   Three sizes of mirror diode were tried for the offset, each with the keep-alive current still in place (bench
   ``preamp_block`` and ``offset_share`` at the typical corner). 80 / 1 gave 1.74 mV of estimated offset and 7.7 mV
   of memory 15 ns after a 300 mV input. 64 / 0.8 gave 1.93 mV and 1.9 mV of memory. 48 / 0.6 gave 0.13 mV of memory
   but 2.27 mV and only 39 mV of headroom. Doubling the keep-alive current halved the memory and cost 11 mV of
   headroom. No size met the headroom, the offset and the memory together. ``doc/offset.rst`` has the whole table.
   The fix is the diode equalizer below.

Diode equalizer
   Two NMOS switches short the mirror diodes and the folding nodes from the latch decision until the clock falls,
   driven by a flag that the SR stage raises once either latch output has fallen. The memory 15 ns after 300 mV fell
   from 7.7 mV to 0.06 mV at the typical corner, and to at most 0.085 mV at the five corners. Shorting the diodes
   alone left 1.3 mV at ss, -40 C, and shorting the folding nodes alone left 2.1 mV, so both are needed.

Gain lost to the equalizer
   After release the mirrors have 10 ns to recover before the next decision. With 80 / 1 diodes and the drawn core's
   wiring the preamplifier reached only 81 % of its static output by then at fs, 85 C (bench ``preamp_block`` with
   the wiring added), so in clocked operation the trim step was 13 % larger than a static search showed (1.04 mV
   against 0.92 mV at fs, 85 C, vcm 0.3 on the extracted core). The keep-alive sources were removed, since the
   equalizer now does their job and they made each mirror count 1.3 times more in the offset. The diodes became
   56 / 0.7 and the tail 100 uA, which gives 93 % recovery there. The offset, trim, residual and decision benches now
   take their trip points in clocked operation, as the comparator is used.

Common-mode device out of range and output common mode too low
   The wider common-mode device that the larger cascode current needed brought the loop's phase margin to 55 degrees
   at ss, -40 C (bench ``stability``), and its larger gate voltage put the output common mode at 0.66 V at ss,
   1.62 V. The latch input pair then took 2.3 ns to decide on the schematic. The load resistors went from 28 to
   21 um, the fixed load now carries 13 to 16 uA so the common-mode device carries 4 to 16 uA at every corner, and
   the common-mode devices are 10 / 1.25. The margin is at least 60 degrees on the schematic at every corner and
   crossing, and the output common mode at least 0.77 V.

Small input arriving at the clock's fall
   A SAR residue sequence on the extracted core decided wrongly where a small input of one sign arrived 10 ns or
   more after the rising edge that decided a large input of the other sign. The equalizer releases the mirrors at
   the clock's fall, and where the old large input is still at the pins the b half of the input pair cuts off again,
   so its diode node cannot recover before the next edge. Bench ``input_timing`` swept the change time on the
   extracted core at the five corners and both common-mode ends. Every case up to 9 ns was right, so the input must
   change no later than 8 ns after the rising edge, and bench ``function`` changes its inputs at 8 ns. Widening the
   window is left to the 2x speed option.

Trim DAC
--------

Trim that moved with the clock
   The DAC steered its units into the folding nodes alone, while the b half of the input pair reaches them through
   the K mirrors, which recover only part way between the equalizer's release and the next edge. The trim's shift
   was therefore its current over the clocked transconductance, and that changes with the reset time. Bench
   ``clock`` on the extracted core at the typical corner, vcm 0.45, moved code 31 by +0.41 mV at 60 % duty and by
   -0.29 mV at 25 MHz, against the 0.2 mV of row ``trip_clock_shift``, and a trimmed sample of bench ``residual`` moved
   by 0.265 mV (row ``trimmed_clock_shift``). Each unit now splits like the input pair's signal: 0.556 of it enters a
   folding node, as an a half's current does, and 0.444 leaves the other side's diode node through an NMOS sink, so
   that the K mirror carries it as it carries a b half's current. On the schematic the trip points at codes 0, 16 and
   31 then moved by less than 5 uV between the clocks at fs, 85 C and ss, -40 C, and on the extracted core bench
   ``clock`` gave 0.08 mV at fs, 85 C. A source into the diode node, the first form considered, would have raised
   each diode's current by about 3 uA, taken about 5 mV of headroom from the b halves and pushed the common-mode
   device from a third to over half of the load. The sink lowers the diode current instead, and row
   ``preamp_headroom`` went from 55.2 to 60.7 mV.

No model bin for long NMOS sink units
   The first sink units, nfet_01v8 of 1.5 / 24, and half units of 1 / 40, stopped ngspice with no valid model: the
   kit bins nfet_01v8 above L 8 um only at a few finger widths. The units are now 1 / 20, and a half unit is two
   units in series rather than one of double length.

Groups drawn as multi-finger devices
   The first split DAC drew group k as one device of 2^k fingers. At the typical corner every unit weighed the same,
   but at the skewed and slow corners the groups' units differed by up to 4.6 %, and the smallest step fell to
   0.64 mV at sf, -40 C, vcm 0.3 against a mean of 0.76 mV (bench ``trim`` on the schematic). The kit adds its
   corner's threshold shift scaled by a width term of the whole device, not of one finger, so a 16-finger device sits
   at another threshold than a one-finger unit: at sf, -40 C a 16-finger nfet_01v8 of 1 / 20 carried 13 % less per
   finger than one finger at the same bias. Each group is now one unit device with mult = 2^k, which the kit models as
   2^k copies at the unit's threshold and draws in mismatch like 2^k units. The steps then spread 0.74 to 0.88 mV
   over corners, with at most 1.3 % between the smallest and largest step at any one corner.

Latch and SR stage
------------------

SR stage slowed by its drawn wiring
   On the extracted core the decision took 0.99 ns at the typical corner and 2.18 ns at ss, -40 C, vcm 0.6, against
   0.49 and 1.04 ns on the schematic. Removing the SR stage's wiring capacitance from a copy of the extraction brought
   0.99 ns to 0.68 ns, more than any other group. Every SR device is now twice its first width, which gives 0.85 ns
   and 2.23 ns at those points in CI.

Decision repeated at ff, 85 C
   The SR stage's NAND inputs sat directly on lp and ln. Their load depends on the stored state, and both latch
   outputs dip together before regenerating, so +1 mV after -25 mV at ff, 85 C and a latch input common mode of 1.3 V
   was decided negative (bench ``latch_block``). Two inverters per side in front of the NAND gates, the first of
   minimum size, fixed it for about 60 ps. A smaller latch tail, tried first, changed nothing.

Layout
------

First drawn core
   The first drawing of the core ran every net to a metal 3 track above its row and up metal 4 spines at the cell's
   edges. On the extracted core at the typical corner the decision took 2.18 ns against 0.54 ns on the schematic, and
   the trip point at code 16 moved from +0.41 mV to -1.39 mV, enough to fail the whole-circuit function bench. The
   clock and the decision flag coupled into one half only (lp to clkb 13.0 fF against 0.5 fF on ln, ap to clk 4.7 fF
   against none on an). The second drawing places every row from its axis outward and routes each pair of nets as a
   mirror image, which brought the static trip point back to +0.29 mV and the decision to 1.34 ns.

Dynamic offset of the drawn core
   The second drawing still moved the trip point in clocked operation from +0.43 mV on the schematic to +1.01 mV
   (bench ``decision``, typical corner), an offset that a static search does not see. Averaging each coupling
   capacitor with its mirror image in a copy of the extraction brought it to 0.45 mV, and averaging only those of the
   decision flag to 0.52 mV: the flag lay beside gaten and foldn only, because each equalizing switch was one finger
   on one side of the axis and the channel tracks were ordered by name. The third drawing splits each switch into two
   mirrored halves, orders the tracks by symmetry and shields each sensitive pair with vss tracks. The clocked trip
   point is now +0.25 mV against a static +0.19 mV.

Kickback with the equalizer
   The stretch row ``kickback`` now holds the inputs at 1, 50 and 300 mV. On the extracted core in CI the
   disturbance at the pins is 0.59 to 1.31 mV at 1 mV, up to 3.0 mV at 50 mV and up to 31 mV at 300 mV (fs, 85 C,
   vcm 0.3), against 0.12 to 0.16 mV at 1 mV for the first landing's schematic. The drawn core's wiring adds to the
   small-input figure.

   The large kick comes from the folding node of the conducting side, not from the diodes. The figures here come from
   the deck of bench ``kickback`` run on the schematic at tt_027C_1v80, vcm 0.45, with the preamplifier's nodes saved,
   in a clock cycle of the 300 mV input, on the trim DAC before its split. The input devices on inp carry almost none of the tail, so gatep sits at
   0.42 V and M3a sinks less than flows into foldp. foldp rises to 0.93 V, which cuts off the cascode M5 (its gate
   0.11 V below its source) and leaves M2a in triode 9 mV below the common source. The SR stage's flag rises 0.25 ns
   after the clock's edge, and the equalizer M16 pulls foldp down to 0.20 V towards foldn, a step of 0.73 V. M2a
   leaves triode and the common source falls by 49 mV, so the gate charge of M2a and M2b changes by 11.7 fC, which inn
   draws through its 1 kohm source. Along the waveform the model's capacitances put about a quarter of that charge on
   M2a's gate-drain capacitance (96 fF in triode) and most of the rest on the gate-source capacitance of M2a and M2b.
   The pulse peaks at -16.0 mV on inn 0.53 ns after the edge and is down to -0.04 mV by 3 ns, while inp moves by at
   most +0.5 mV and the diode nodes gatep and gaten by only 70 and 90 mV.

   During reset foldp climbs back to 0.93 V over the whole 10 ns, so the charge is still returning at the next
   rising edge and leaves a differential error there, against the input. The bench prints it beside the peak, with
   the charge that each input draws while the clock is high.

   .. list-table::
      :header-rows: 1

      * - Run of bench ``kickback`` at 300 mV, trim DAC before its split
        - Peak
        - Error at the next decision
        - Charge an event
      * - tt_027C_1v80, vcm 0.45, schematic
        - 16.0 mV
        - -0.93 mV
        - 11.7 fC
      * - tt_027C_1v80, vcm 0.3, extracted core
        - 19.0 mV
        - -1.68 mV
        - 15.8 fC
      * - tt_027C_1v80, vcm 0.6, extracted core
        - 12.0 mV
        - -1.55 mV
        - 12.1 fC
      * - fs_085C_1v62, vcm 0.3, schematic
        - 36.6 mV
        - -2.27 mV
        - 41.3 fC

   In CI of 2026-12-26 on the split DAC, with the transient's step limited to 100 ps, bench ``kickback`` gave up to
   29.8 mV at the pins, 3.13 mV at the next decision and 37.6 fC an event, all at fs, 85 C, vcm 0.3 on the extracted
   core, and 17.7 mV, 1.77 mV and 15.1 fC at tt_027C_1v80, vcm 0.3.

   The same sequence shows on the extracted core at tt_027C_1v80, vcm 0.3, where foldp falls from 0.80 V to 0.21 V
   and the flag rises 0.51 ns after the edge, and at fs_085C_1v62, vcm 0.3 on the schematic, where foldp falls
   from 0.64 V to 0.26 V, the common source by 94 mV, and M2b is in triode too. Not mended: bounding the folding
   nodes' swing, so that M2a stays in saturation after a large input, is the change to try. The row is a stretch
   goal and gates nothing.

Test counter
------------

Unreset register hidden by the RTL
   A copy of the counter whose register of the last code seen had no reset passed the first reset test, which ran on
   the RTL alone. Icarus takes an unknown condition in an ``if`` as false, so the unknown register never reached the
   outputs. The reset test now runs on the flow's synthesised netlist too, with the kit's functional cell models,
   and there the same copy gave 74 samples with unknown outputs. Its first sample, 1 ns after rst_n fell, also read
   unknown on the gates, where the reset takes several unit delays to clear done, so it is now taken after 5 ns.

Benches
-------

Comparisons in an ngspice control block
   The first function bench wrote ``>`` and ``<`` in ``let`` lines of its control block, where ngspice takes them as
   output redirection, so the comparisons silently wrote files. The bench uses ``gt`` and ``lt``.

Latch noise at its metastable point
   ``.noise`` of the latch at its metastable operating point gave 20 mV rms at the latch input (bench ``noise``),
   because at that DC point the latch's input pair sits in triode at 42 mV of drain voltage and its gain is nearly
   gone. That point says nothing of the integration phase. The latch term is now the channel noise of its input pair
   with the peak gm after the clock edge, over 1/(2 T) with T the measured integration time.

Noise of the bench's source resistors
   The first noise bench counted the thermal noise of the 1 kohm source resistors, which belongs to the signal source.
   They are noiseless in that bench (``noisy=0``), which lowered the estimate by about 8 uV at 85 C.

Test pattern inside a clocked evaluation
   The decision bench's pattern of +-1 mV steps started 5 ns after the first clock edge. A single evaluation ends
   there, but a clocked one runs through a second cycle and saw the first +1 mV step, which read as a 1 mV shift of
   the trip point. The pattern now starts after the third edge.

CI's cost with the trip point across clocks
   The rows on the trip point across clocks added bench ``clock`` and a search at 60 % duty in each of the 100 runs of
   bench ``residual``. Beside a clean clone of the commit before them, the first clean-clone CI run spent 135.9 CPU
   minutes against 99.6, 1.36 times, against an aim of 1.15. Bench ``residual`` alone took 414 s more of its two
   cores, because its searches started where the DAC before the split put them and each sample's move at 60 % duty
   spreads from -85 to +145 uV. The searches now start where the split DAC puts them (the latch's threshold 0.2 mV
   below the preamplifier's zero, the clocked trip point 40 uV above the static one, a sample's move from its own
   static-to-clocked distance), test mode's shift is measured in bench ``clock``'s five runs instead of bench
   ``trim``'s twenty, and the kickback transient takes 100 ps steps. The second pair spent 150.9 against 130.6 CPU
   minutes, 1.16 times, with other runs loading the machine. Each search still spent one decision on each halving of
   its bracket, and a sample far from its estimate four to six more. The searches now take their next input from the
   latch's outputs, whose difference grows in proportion to the input's distance from the trip point while they
   regenerate, and end, as before, only on two decisions either way no more than the resolution apart. The third
   pair, on commit 217db70, spent 98.7 against 97.5 CPU minutes, 1.01 times.

Model bench search that stopped short of a fault
   The first run of the model bench on the patched copy with trim bits 3 and 4 swapped stopped with "the output never
   changed", because its bracket of +-50 uV about the model's trip point could widen only six times, to 6.3 mV, while
   the transistors' trip points had moved by eight steps, 6.4 mV. A row that gives no value fails, so the fault was
   still caught, but without a figure. Clocked searches now step outwards from their estimate with up to nine
   doublings of the step, and the fault reads 6.43 mV at the typical corner.

Fast-mode devices that slowed both modes
   A fast mode for the latch and SR stage was first tried with added devices switched by ``fast`` on the extracted
   core at ss, -40 C, 1.62 V, vcm 0.6 (scratch bench of the clocked decision at 1 mV, split at each stage). On today's
   core at 100 MHz the decision takes 2.04 ns: clock buffer 0.18, integration 0.36, regeneration 0.58, the SR input
   inverters 0.45, the NAND gates 0.33 and the output inverters 0.14 ns. The latch outputs carry 22 fF of drawn wiring
   and fall slowly, and the SR input inverter's low threshold waits 0.35 ns for them. A second clocked tail saved
   only 0.02 ns, because the input pair and not the tail sets the current, and its wiring on tail and clkbuf slowed
   normal mode from 2.11 to 2.20 ns. PMOS of 3.36 in series with a switch beside each SR input inverter, in a row of
   their own, slowed normal mode to 2.55 ns through the spines that the new row added to ln, lp, lnb and lpb. In the
   SR rows, with dummies to keep the columns, the same PMOS fired both sides in the latch's common-mode dip.

   The last try removed the second tail and gave each SR input inverter, in the SR rows, a pull-up of 0.84 in series
   with a PMOS switch of 0.84, both switched on by an inverter of ``fast`` on the axis. The table gives the input
   inverter's threshold from a DC sweep of its schematic devices, the lowest point of the held latch output from the
   scratch split bench on the extracted core in fast mode at 100 MHz, and the fast-mode decision from the same runs.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Threshold, fast low
        - Threshold, fast high
        - Lowest held output, vcm 0.3 and 0.6
        - Fast-mode decision, vcm 0.3 and 0.6
      * - tt_027C_1v80
        - 871 mV
        - 893 mV
        - 1147 and 1156 mV
        - 0.88 and 0.89 ns
      * - ss_m40C_1v62
        - 741 mV
        - 754 mV
        - 1343 and 1367 mV
        - 1.93 and 2.14 ns
      * - ff_085C_1v98
        - 978 mV
        - 1019 mV
        - 1139 and 1145 mV
        - 0.67 and 0.67 ns
      * - fs_085C_1v62
        - 904 mV
        - 930 mV
        - 1063 and 1098 mV
        - 1.06 and 1.07 ns
      * - sf_m40C_1v98
        - 833 mV
        - 850 mV
        - 1219 and 1226 mV
        - 0.76 and 0.77 ns

   No side fired twice. With inputs of +-1 mV alternating about the trip point at ss, -40 C and at ff, 85 C, every
   decision was right, and the held side's inverter output rose at most to 184 mV, at ff, 85 C. At ss, -40 C, vcm 0.6
   and 100 MHz the pull-up saves only 0.03 ns, from 2.17 ns with ``fast`` low to 2.14 ns, because the threshold moves by
   13 mV where the latch outputs cross it. The wider SR rows cost more than that in both modes, and bench
   ``core_decision`` on the extracted core gives 2.24 ns at ss, -40 C, vcm 0.6 in normal mode against 2.11 ns before. A
   larger pull-up cannot make up the difference, since at ff, 85 C the threshold already stands only 120 mV below the
   dip. The SR stage alone does not bring the decision to 2.0 ns at 100 MHz. Neither device was kept.

   The time is in the latch outputs' drawn wiring. The cross-coupled pairs stood at the ends of the latch's rows, so
   lp's and ln's tracks ran 24 um across the latch's channel. A fourth try placed them beside the axis, keeping the
   input pair's common-centroid order and the rows' mirror symmetry, and gave lp and ln the top tracks of the SR
   stage's channel. Their wiring fell from 21.9 to 18.6 fF, and bench ``decision`` on the extracted core at ss, -40 C,
   vcm 0.6 gave 1.94 ns at 100 MHz and 2.01 ns at 50 MHz (``signoff sim`` of commit 0d8ff8d, 2026-12-26). But the first clock inverter stands on one side of the axis
   only, and next to Mn1 and Mp1 it coupled 0.67 fF of clk into ln against 0.05 fF into lp, and 0.82 fF of clkb into
   lp against 0.14 fF into ln. In ``signoff sim`` of benches ``decision`` and ``function`` on commit b1c8225, which drew it, the
   nominal die's clocked trip point at code 16 rose from 0.14 to 1.39 mV at ff, 85 C, vcm 0.3 (0.62 mV at tt, -40 C),
   and row ``function`` found 6 wrong decisions there and ``function_fast`` 6 at tt.
   The try was taken back, and row ``decision_time_fast`` stays open with the circuit of normal mode at 100 MHz. A
   clock inverter split into halves on both sides of the axis should cancel the coupling, and has not been tried.

Counter's done too late at 100 MHz
   With the flow's clock at 10 ns, done, decoded from the held count, reached its pin 0.33 ns after the tester's
   strobe allowed at the slow corner. Done now comes from a flop of its own with the same cycle behaviour, and bench
   ``flow`` gave 0.10 ns of setup slack in the CI run of commit a26020a. The counter's bench and the planted counter
   fault were run again on it.

First fast-mode decision after test mode
   In the function bench's fast part, the first decision at 100 MHz after test fell at code 31 read +1 mV as low,
   because the preamplifier and the DAC's nodes still moved from the test-mode input and code. The bench now lets two
   decisions pass after the change before it reads any, as the counter skips two after a change of code.

Fast-mode search to 1 uV
   Bench ``overdrive`` searched fast mode's trip point to 1 uV at ss, -40 C and met an input that had not decided by
   the end of the 5 ns high phase, which the search rightly refuses. Fast mode's search there stops at the rows'
   10 uV, and its timed decisions go down to 100 uV.
