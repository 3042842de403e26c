Crossings of the corners
========================

The locked corners pair every process, passive and temperature extreme in
one direction. The crossings below pair them against each other, and each
block's shortest testbench ran once at each of them, outside CI. The corners
of the crossings are defined in tools/crossings.toml beside the locked ones:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap
     - HBT
     - Temperature
     - Supply
   * - slow, cold (locked)
     - ss
     - wcs
     - wcs
     - 85 C, -20 C
     - 2.375 V
   * - slow_2v625, cold_2v625
     - ss
     - wcs
     - wcs
     - 85 C, -20 C
     - 2.625 V
   * - fast, hot (locked)
     - ff
     - bcs
     - bcs
     - -20 C, 85 C
     - 2.625 V
   * - fast_2v375, hot_2v375
     - ff
     - bcs
     - bcs
     - -20 C, 85 C
     - 2.375 V
   * - hbtw_resb_cold, hbtw_resb_hot
     - ss
     - bcs
     - wcs
     - -20 C, 85 C
     - 2.375 V
   * - hbtb_resw_cold, hbtb_resw_hot
     - ff
     - wcs
     - bcs
     - -20 C, 85 C
     - 2.625 V

The HBT wcs crossings take the low supply and the HBT bcs crossings the high
one, because that is the supply end which moves the gain further from its
typical value.

Results
-------

Every figure below comes from one run of ``make crossings`` on commit
8d853c8 on 2026-12-22, with gl_core simulated from its extracted layout
(the amplifier benches) and gl_cascode and gl_bias from their schematics
(the cell tap and bias testbenches, which instantiate those blocks alone).
The whole table of that run, with every figure of every corner, is
doc/crossings_table.md, which ``python3 -m gielink.corners`` generated.

No crossing missed a row of the specification or a row of the project, so
no crossing was added to signoff/gielink.toml as a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst crossing
     - Value
     - Limit
   * - S21 at 1 GHz, high range
     - hbtw_resb_hot
     - 10.43 dB
     - at least 9 dB
   * - S21 at 1 GHz, low range, least
     - hbtw_resb_hot
     - 3.08 dB
     - 2 to 6 dB
   * - S21 at 1 GHz, low range, greatest
     - hbtb_resw_cold
     - 5.05 dB
     - 2 to 6 dB
   * - -3 dB bandwidth
     - slow, low range
     - 15.7 GHz
     - at least 14 GHz
   * - S11, 0.1 to 12 GHz
     - hbtb_resw_hot, low range
     - -19.9 dB
     - at most -8 dB
   * - S22, 0.1 to 12 GHz
     - slow and slow_2v625
     - -16.2 dB
     - at most -8 dB
   * - Rollett K, 0.1 to 60 GHz
     - fast, high range
     - 7.41
     - above 1
   * - Least VCB of a cell npn13G2
     - cold, high range
     - 0.097 V
     - at least 0 V
   * - Greatest VCE of a cell npn13G2
     - fast, high range
     - 1.392 V
     - at most 1.45 V
   * - Replica tracking (cell over replica emitter voltage)
     - hbtb_resw_hot, low range
     - 1.020
     -
   * - Coupling corner of the cell
     - hbtw_resb_hot, high range
     - 24.7 MHz
     -

The bandwidth is least at the slow corners in the low range. There the
terminations are 10% high (res wcs) while the line capacitors are high
(cap wcs), so S21 at 1 GHz follows the terminations and falls towards the
lower line impedance from a few GHz on. The dip reaches 3 dB at 15.7 GHz,
1.7 GHz above the limit.

The coupling corner exceeds the 20 MHz of the coupling budget at
hbtw_resb_hot, where both the rppd base resistor and the cap_cmim are low
and the cell's input resistance falls at 85 C.

Eye at the crossings
--------------------

The PRBS7 eye testbench (20 Gb/s, 40 mVpp in, high range) ran at every
corner of tools/crossings.toml in ``signoff sim tools/crossings.toml eye
--samples 0 -j 3 --out build/crossings_eye`` on commit 44187d0 on
2026-12-23, on the extracted core. ``make crossings`` now runs the same
testbench with the amplifier benches, and its table holds the eye opening.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye opening
     - Settled output step
   * - typical (locked)
     - 91.6%
     - 148.0 mV
   * - slow (locked)
     - 83.3%
     - 149.3 mV
   * - fast (locked)
     - 92.9%
     - 145.3 mV
   * - cold (locked)
     - 84.9%
     - 152.8 mV
   * - hot (locked)
     - 93.8%
     - 142.9 mV
   * - slow_2v625
     - 83.5%
     - 150.0 mV
   * - cold_2v625
     - 84.9%
     - 153.7 mV
   * - fast_2v375
     - 93.1%
     - 144.5 mV
   * - hot_2v375
     - 93.8%
     - 142.3 mV
   * - hbtw_resb_cold
     - 95.9%
     - 134.6 mV
   * - hbtw_resb_hot
     - 95.7%
     - 131.4 mV
   * - hbtb_resw_cold
     - 88.2%
     - 164.1 mV
   * - hbtb_resw_hot
     - 87.4%
     - 161.7 mV

The worst eye is 83.3% at the locked corner slow, against the limit of at
least 55%, and the worst crossing that is not a locked corner is slow_2v625
with 83.5%. At hbtw_resb_hot, the crossing of the highest coupling corner,
the eye opens 95.7% on a settled step of 131.4 mV. The run at that crossing had stopped
with timestep too small before the testbench's source was changed to one
that sets no breakpoints. The change moved the opening at the locked
corners by 0.31 percentage points at most.

Mismatch at the worst crossings
-------------------------------

The same ``make crossings`` run drew 30 fixed-seed mismatch samples of the
amplifier at the crossing of least high-range S21 and at the crossing whose
low-range S21 lies nearest an end of its window, in both ranges:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range
     - Least
     - Greatest
     - Mean
     - Sigma
     - Nominal less 2.5 sigma, or plus
   * - hbtw_resb_hot
     - high
     - 10.31 dB
     - 10.62 dB
     - 10.45 dB
     - 0.087 dB
     - 10.22 dB
   * - hbtw_resb_hot
     - low
     - 2.80 dB
     - 3.52 dB
     - 3.15 dB
     - 0.197 dB
     - 2.59 dB
   * - hbtb_resw_cold
     - high
     - 12.02 dB
     - 12.38 dB
     - 12.19 dB
     - 0.098 dB
     - 12.41 dB
   * - hbtb_resw_cold
     - low
     - 4.72 dB
     - 5.54 dB
     - 5.12 dB
     - 0.226 dB
     - 5.62 dB

The low range keeps 2.5 sigma of mismatch inside its 2 to 6 dB window at
both of its worst crossings, with 0.59 dB to spare at the low end and
0.38 dB at the high end, and the high range stays above 10 dB.
