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

Latch and SR stage
------------------

Decision repeated at ff, 85 C
   The SR stage's NAND inputs sat directly on lp and ln. Their load depends on the stored state, and both latch
   outputs dip together before regenerating, so +1 mV after -25 mV at ff, 85 C and a latch input common mode of 1.3 V
   was decided negative (bench ``latch_block``). Two inverters per side in front of the NAND gates, the first of
   minimum size, fixed it for about 60 ps. A smaller latch tail, tried first, changed nothing.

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
