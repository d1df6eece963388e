Offset, headroom and mirror speed
=================================

The untrimmed offset of Lilvane comes almost all from the preamplifier, and within it from two groups of devices:
the four input devices and the two K mirrors. The mirrors are the hard part, because three requirements pull their
size three ways. Their diodes must sit low enough that the b halves of the input pair keep 50 mV of drain voltage
above saturation at fs, 85 C and vcm 0.3 V (row ``preamp_headroom``), which asks for a large W/L and so a high gm/I.
Their share of the offset falls only with gate area at that gm/I. Their gate area sets the time constant of the diode
nodes, which the preamplifier must recover from within 10 ns after each equalization.

Offset shares
-------------

Bench ``offset_share`` puts a 1 mV source in series with the gate of one device at a time and divides the change of
the preamplifier's output by the change that 1 mV at the input gives. That sensitivity, times the device's one-sigma
threshold mismatch from the kit's matching constants (A / sqrt(W L), with A of 10.9 mV um for pfet_01v8_lvt, 5.9 for
pfet_01v8, 5.5 for nfet_01v8_lvt and 3.4 for nfet_01v8), is the device's share at the input. The latch input pair's
share is its own mismatch divided by the preamplifier's gain. The shares add as a root sum of squares. The load
resistors, the DAC units and the bias are left out, and they are small. The table gives the shares at the typical
corner on the schematic, from ``signoff sim signoff/lilvane.toml offset_share --corner tt_027C_1v80``, on the first
landing's commit and on commit 0e32b26.

.. list-table::
   :header-rows: 1

   * - Group
     - First landing (mV)
     - Now (mV)
   * - Input pair
     - 1.52
     - 1.24
   * - K mirrors
     - 1.78
     - 1.24
   * - Loads
     - 0.32
     - 0.13
   * - Common-mode devices
     - 0.30
     - 0.28
   * - Cascodes
     - 0.09
     - 0.12
   * - Latch, through the preamplifier's gain
     - 0.20
     - 0.21
   * - Total of all devices
     - 2.40
     - 1.79

The first landing's keep-alive sources added 0.2 mV of their own and, by raising the diode current without raising
the signal, made each mirror count 1.3 times more. They are gone, because the equalizer now clears what they were
there for.

Choices
-------

Each row is one size of the mirror diodes (the outputs are three times as wide at the same length), with the input
pair at W 180 per half unless the row says otherwise. The headroom is the input pair's margin at fs, 85 C, 1.62 V and
vcm 0.3 V from bench ``headroom``. The time constant is that of the differential gain from bench ``preamp_block`` at
the typical corner. Memory is the input-referred output 15 ns after a 300 mV input, from the same bench, without the
equalizer. Recovered is the share of the static output that the preamplifier reaches 10 ns after equalization, at fs,
85 C and vcm 0.3 V, with the wiring capacitance of the first drawn core added to the diode, folding and output nodes.
All are schematic figures.

.. list-table::
   :header-rows: 1

   * - Diode W / L (um)
     - Keep-alive
     - Headroom (mV)
     - Mirrors (mV)
     - Total (mV)
     - Time constant (ns)
     - Memory (mV)
     - Recovered
   * - 16 / 1, pair W 120 (first landing)
     - yes
     - -15
     - 1.78
     - 2.40
     - 1.55
     - 0.007
     -
   * - 80 / 1
     - yes
     - 60.5
     - 1.12
     - 1.74
     - 3.60
     - 7.7
     - 0.81
   * - 72 / 0.7
     - yes
     - 58.2
     - 1.44
     - 1.96
     - 2.53
     - 1.9
     -
   * - 64 / 0.8
     - yes
     - 52.1
     - 1.39
     - 1.93
     - 2.58
     - 1.9
     - 0.90
   * - 64 / 0.8, pair W 150
     - yes
     - 57.1
     - 1.42
     - 2.03
     - 2.56
     - 1.8
     -
   * - 64 / 0.8, keep-alive doubled
     - yes
     - 41.0
     - 1.67
     - 2.19
     - 2.33
     - 0.61
     -
   * - 66 / 0.6
     - yes
     - 53.9
     - 1.62
     - 2.10
     - 2.17
     - 0.74
     -
   * - 56 / 0.7
     - yes
     - 46.3
     - 1.58
     - 2.07
     - 2.16
     - 0.62
     -
   * - 48 / 0.6
     - yes
     - 38.8
     - 1.84
     - 2.27
     - 1.80
     - 0.13
     -
   * - 64 / 0.8
     - no
     - 65.4
     - 1.08
     -
     -
     -
     - 0.84
   * - 52 / 0.65
     - no
     - 56.2
     - 1.31
     -
     -
     -
     - 0.91
   * - 48 / 0.6
     - no
     - 52.2
     - 1.42
     -
     -
     -
     - 0.93
   * - 56 / 0.7, pair W 240
     - no
     - 51.5
     - 1.18
     -
     -
     -
     - 0.88
   * - 56 / 0.7, tail 100 uA (chosen)
     - no
     - 55.2
     - 1.24
     - 1.78
     - 2.27
     - 0.01 with the equalizer
     - 0.93

No size met all three without help. A diode small enough to leave 0.3 mV of memory failed the headroom, and one
large enough for the headroom and a low offset left several millivolts of memory. The equalizer removed the memory
limit, and the time constant then had to be short enough for the recovery instead. The chosen point raises the tail
to 100 uA, which makes the mirrors faster at the same offset, and drops the keep-alive. The common-mode devices were
then shortened from 12 / 1.5 to 10 / 1.25 for the loop's phase margin, which took the total from 1.78 to 1.79 mV.

Mismatch runs
-------------

``make montecarlo`` runs bench ``offset`` over 100 samples at the typical corner with seed 1, the seed that CI uses
for its 30 samples. Each sample's offset is the clocked trip point halfway between codes 15 and 16, on the extracted
core with the bias, DAC and test switches as schematics. It took about 20 minutes on 8 cores at first, and
17 minutes on two cores on 2026-12-26, after the searches were made cheaper.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (mV)
   * - First landing, schematic, static search, seed 1 (run in the review of the first landing)
     - 100
     - 2.27
   * - First landing, schematic, static search, seed 11 (run in the review of the first landing)
     - 100
     - 1.87
   * - First landing, CI, seed 1
     - 30
     - 2.40
   * - 80 / 1 diodes with keep-alive, schematic, static search
     - 100
     - 1.75
   * - Design of commit d837d9e, extracted core, clocked (``make montecarlo``)
     - 100
     - 1.72
   * - Same design, extracted core, static search in the same run
     - 100
     - 1.73
   * - Commit 34fa31c, CI, seed 1, extracted core, clocked
     - 30
     - 1.84
   * - Commit 6dedb31, extracted core, clocked (``make montecarlo`` of 2026-12-26)
     - 100
     - 1.72
   * - Split trim DAC of commit 1624f02, extracted core, clocked (``make montecarlo`` of 2026-12-26, in the
       datasheet)
     - 100
     - 1.56

The 100-sample figure of the design before the split DAC, 1.72 mV, met the aim of 1.9 mV, and the estimate from the
shares, 1.79 mV, agreed within the spread that 100 samples leave (about 7 %). The split DAC's run took 29 CPU minutes
on two cores and gave 1.56 mV with the same seed. Its DAC units are larger than before and its sink units leave the
diode nodes with less current, but the shares above were not measured again, so the change is not split between
them.
