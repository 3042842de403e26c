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
6bfed66 on 2026-12-23, with gl_core simulated from its extracted layout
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
     - 10.25 dB
     - at least 9 dB
   * - S21 at 1 GHz, low range, least
     - hbtw_resb_hot
     - 2.90 dB
     - 2 to 6 dB
   * - S21 at 1 GHz, low range, greatest
     - hbtb_resw_cold
     - 4.87 dB
     - 2 to 6 dB
   * - -3 dB bandwidth
     - slow, low range
     - 23.3 GHz
     - at least 14 GHz
   * - S11, 0.1 to 12 GHz
     - hbtb_resw_hot, low range
     - -19.9 dB
     - at most -8 dB
   * - S22, 0.1 to 12 GHz
     - slow, low range
     - -19.1 dB
     - at most -8 dB
   * - Rollett K, 0.1 to 60 GHz
     - hot, high range
     - 7.06
     - above 1
   * - PRBS7 eye opening, high range
     - slow_2v625
     - 88.6%
     - at least 55%
   * - Least VCB of a cell npn13G2
     - cold, high range
     - 0.091 V
     - at least 0 V
   * - Greatest VCE of a cell npn13G2
     - fast, low range
     - 1.391 V
     - at most 1.45 V
   * - Replica tracking (cell over replica emitter voltage)
     - hbtb_resw_hot, low range
     - 1.022
     -
   * - Coupling corner of the cell
     - hbtw_resb_hot, high range
     - 24.7 MHz
     -

The bandwidth is least at the slow corners in the low range. There the
terminations are 10% high (res wcs) while the line capacitors are high
(cap wcs), so S21 at 1 GHz follows the terminations and falls towards the
lower line impedance from a few GHz on. With the collector-line capacitors
returned to vcc the fall stays under 3 dB up to 23.3 GHz.

The coupling corner exceeds the 20 MHz of the coupling budget at
hbtw_resb_hot, where both the rppd base resistor and the cap_cmim are low
and the cell's input resistance falls at 85 C.

Eye at the crossings
--------------------

``make crossings`` runs the PRBS7 eye testbench (20 Gb/s, 40 mVpp in, high
range) at every corner of tools/crossings.toml with the amplifier benches,
on the extracted core. Its source sets no breakpoints, since the PWL source
that it replaced stopped the run at hbtw_resb_hot with timestep too small.
The same run gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye opening
     - Settled output step
   * - typical (locked)
     - 92.5%
     - 143.9 mV
   * - slow (locked)
     - 88.7%
     - 146.2 mV
   * - fast (locked)
     - 96.0%
     - 142.1 mV
   * - cold (locked)
     - 88.9%
     - 149.2 mV
   * - hot (locked)
     - 96.2%
     - 140.0 mV
   * - slow_2v625
     - 88.6%
     - 146.9 mV
   * - cold_2v625
     - 88.9%
     - 149.9 mV
   * - fast_2v375
     - 96.0%
     - 141.3 mV
   * - hot_2v375
     - 96.2%
     - 139.4 mV
   * - hbtw_resb_cold
     - 96.7%
     - 130.9 mV
   * - hbtw_resb_hot
     - 95.8%
     - 128.1 mV
   * - hbtb_resw_cold
     - 90.2%
     - 159.3 mV
   * - hbtb_resw_hot
     - 89.4%
     - 157.6 mV

The worst eye is 88.6% at slow_2v625, against the limit of at least 55%. At
hbtw_resb_hot, the crossing of the highest coupling corner, the eye opens
95.8% on a settled step of 128.1 mV.

Mismatch at the worst crossings
-------------------------------

The same ``make crossings`` run drew 30 fixed-seed mismatch samples of the
amplifier at the crossing of least high-range S21, which is also the one
whose low-range S21 lies nearest an end of its window, in both ranges:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range
     - Least
     - Greatest
     - Mean
     - Sigma
     - Nominal less 2.5 sigma
   * - hbtw_resb_hot
     - high
     - 10.07 dB
     - 10.40 dB
     - 10.22 dB
     - 0.082 dB
     - 10.05 dB
   * - hbtw_resb_hot
     - low
     - 2.54 dB
     - 3.29 dB
     - 2.86 dB
     - 0.192 dB
     - 2.42 dB

The low range keeps 2.5 sigma of mismatch inside its 2 to 6 dB window at its
worst crossing, with 0.42 dB to spare at the low end, and the high range
stays above 10 dB. The low range's gain at typical fell from 4.16 to 3.98 dB
when the return was redrawn and the RANGE switch rebuilt, which took 0.26 dB
of the margin that the earlier core had there.
