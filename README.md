# gielink-ladder

gielink-ladder is a 50-ohm distributed amplifier for the receive path of an
optical-link chip in IHP SG13G2. Four cascode npn13G2 cells sit on two lumped
artificial lines. Each line has 0.5 nH coils between taps and 0.25 nH at the
ends, and every tap is loaded to 200 fF, so the line cut-off is 32 GHz. The
line capacitors are the loaded-line value less the cell's own capacitance at
its tap and the wiring. The RANGE pin switches the cell current between two
settings for a high range near 11.3 dB and a low range near 4.0 dB.

```
        0.25n     0.5n      0.5n      0.5n     0.25n
 in ----LLL---+---LLL---+---LLL---+---LLL---+---LLL---- bt --50R-- vss
              b1        b2        b3        b4
           +--+--+   +--+--+   +--+--+   +--+--+
           | x1  |   | x2  |   | x3  |   | x4  |      gl_cascode
           +--+--+   +--+--+   +--+--+   +--+--+
              c1        c2        c3        c4
 vcc --50R-- ct ---LLL---+---LLL---+---LLL---+---LLL---+---LLL---- out
        0.25n     0.5n      0.5n      0.5n     0.25n

 iref, range --> gl_bias --> vb, vcas (to every cell)
```

Each cell is a pair of Nx = 8 npn13G2 common-emitter devices with their own
rsil emitter resistors under an Nx = 2 common-base device. The cell takes its
signal from the base tap through a 2.47 pF cap_cmim into a 5 kohm rppd base
resistor from vb. gl_bias mirrors IREF through sg13_hv devices into a replica
of four npn13G2 instances, which sets vb, and builds vcas from a VBE stack.
An sg13_hv switch on RANGE adds the second current leg. The coils are
lumped models with a Q of 15 at 10 GHz and sit outside gl_core.

## Results

Every figure below is on the schematic netlist, untrimmed. The worst figure
is the least favourable over the corners typical, slow, fast, cold and hot
and comes from the `signoff run signoff/gielink.toml` that `.ci/run` made on
a clean clone of commit 7718bbc on 2026-12-22 (signoff 1.6c). The typical
S-parameter and eye figures come from `make typ` on the same commit on
2026-12-22, the typical noise and compression figures from that signoff run,
and the supply and cell currents from
`python3 tools/kitspice.py benches/supply.sp --dir DIR --param range_high=1`
(and `range_high=0`) at typical on the same commit on 2026-12-22.

| Row | Limit | Typical, high | Typical, low | Worst (corner) |
|---|---|---|---|---|
| S21 at 1 GHz, high range | at least 9 dB | 11.37 dB | | 10.54 dB (slow) |
| S21 at 1 GHz, low range | 2 to 6 dB | | 4.01 dB | 3.36 dB (hot) |
| -3 dB bandwidth, high range | at least 14 GHz | 30.8 GHz | | 28.9 GHz (cold) |
| -3 dB bandwidth, low range | at least 14 GHz | | 30.4 GHz | 24.7 GHz (slow) |
| S11, 0.1 to 12 GHz | at most -8 dB | -24.9 dB | -24.3 dB | -20.1 dB (slow, low) |
| S22, 0.1 to 12 GHz | at most -8 dB | -22.2 dB | -22.2 dB | -18.5 dB (slow) |
| Rollett K, 0.1 to 60 GHz | above 1 | 11.1 | 45.6 | 8.96 (hot, high) |
| PRBS7 eye opening, high range | at least 55% | 94.9% | | 87.7% (slow) |
| Supply current (the limit holds for the high range) | at most 14 mA | 9.74 mA | 2.88 mA | typical only |
| S21 with mismatch, high range, 30 samples | at least 9 dB | | | 11.05 dB |
| S21 with mismatch, low range, 30 samples | 2 to 6 dB | | | 3.26 to 4.54 dB |
| Noise figure at 5 GHz, high range (stretch) | at most 6 dB | 3.93 dB | | 4.71 dB (slow) |
| Output 1 dB compression at 2 GHz (stretch) | at least -10 dBm | 1.25 dBm | | -0.31 dBm (cold) |
| Least VCB of any cell npn13G2 | at least 0 V | | | 0.100 V (cold, high) |
| Greatest VCE of any cell npn13G2 | at most 1.45 V | | | 1.389 V (fast, low) |
| Model S21 against transistors to 10 GHz | within 0.5 dB | | | not built |

Each cell carries 2.20 mA in the high range and 0.579 mA in the low range at
typical. The mismatch rows draw 30 fixed-seed samples at typical. The last
two rows are the project's own and are measured with -10 dBm out at 2 GHz in
both ranges.

![S21 of both ranges at typical](doc/plots/s21.png)
![PRBS7 eye at 20 Gb/s, high range, typical](doc/plots/eye.png)

The plots in doc/plots are copied from the output of `make typ` of
2026-12-22 (on the circuits of commit 7718bbc), which writes them with
`python3 -m gielink.plots`.

## Commands

| Command | Action |
|---|---|
| `make typ` | Both ranges at typical through `signoff sim`: S-parameters with Touchstone files, the 20 Gb/s PRBS7 eye and PNG plots of S21, S11, S22, K and the eye under build/typ |
| `make corners` | S-parameters, eye, supply, noise, compression and headroom at every locked corner, then 30 mismatch samples of S21 in both ranges at typical, with Touchstone files and the table corners.md (and .csv) under build/corners |
| `make crossings` | The cell tap, bias, S-parameter and headroom testbenches at every corner of tools/crossings.toml, then 30 mismatch samples of S21 at the corner of least high-range S21 and at the one whose low-range S21 lies nearest an end of its window, with the table crossings.md (and .csv) under build/crossings. CI does not run it |
| `make test` | pytest on the product Python, then `signoff run` on every configuration in signoff/ |
| `make tables` | Regenerates the npn13G2 fT and gm tables and the cell tap capacitances under tables/ |

`.ci/run` installs the Python packages, runs `make test` and prints its wall
time.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every testbench |
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | device models and corners |
| signoff 1.6c | the project's sign-off; only its last line, SIGNOFF PASS, is signed off |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest | reduction of testbench output, plots and tests |
| GNU make | the commands above |

A run that ends SIGNOFF OPEN or SIGNOFF FAIL is not signed off. The figures
that are not yet met and the parts that are not yet built are listed in
signoff/pending, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | 50-ohm RF input, DC level 0 V from the base-line termination |
| out | output | 50-ohm RF output, an open collector line biased from vcc through the back termination; the load returns to vcc |
| vcc | supply | 2.375 to 2.625 V |
| vss | supply | ground |
| iref | input | reference current, 100 uA at 27 C, proportional to absolute temperature |
| range | input | CMOS level, high selects the high-gain range |

## Open items

The core is not drawn yet, so no figure comes from an extracted layout. The
Python model, its bench and the model agreement row, `make corners`,
`make core`, `make model`, the crossings of the corners and the three planted
faults are also still to be built. signoff/pending lists each of them.
