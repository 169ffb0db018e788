# Crossings and split supplies

CI judges the converter at three corners (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 125 C). The specification's ranges also allow the crossings below, where process, supply, temperature and the passives pull in different directions. `make crossings` runs each block's shortest bench once at each of them (sweeps/crossings.toml), and `make split` runs the power-down and DC-code benches with the two supplies at opposite ends of their range (sweeps/split.toml). Both are outside CI and print each row of the project's configuration as met or missed.

| crossing | process | VDDA, VDDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_low | ff | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 125 C | high |

## Results at the crossings

The comparator core is its extracted layout and the bias and the DAC are their schematics, as in CI. The run was `make crossings` of 2026-12-25 at 21:59 UTC on the design of commit 2ad22bb, read from build/sweeps/crossings.log. Every row was met.

| figure | row | ss_hot | ff_low | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| bias start-up, worse of both ramps and the pd release (at most 5 us) | startup | 0.37 us | 0.23 us | 0.15 us | 0.26 us | 0.24 us |
| bias current, lower of the two windows (3 to 8 uA) | bias_current | 5.39 uA | 6.98 uA | 5.13 uA | 4.55 uA | 5.74 uA |
| preamplifier gain, lowest over CM 0.2 to 0.6 V (at least 4) | preamp_gain | 5.12 | 4.40 | 5.31 | 5.35 | 4.90 |
| preamplifier gain change over CM (at most 10%) | preamp_gain_spread | 2.0% | 8.4% | 4.2% | 4.5% | 3.0% |
| preamplifier output pole, slowest CM | | 5.5 ns | 4.3 ns | 4.1 ns | 4.8 ns | 4.9 ns |
| comparator delay at 1 mV (at most 4 ns) | delay | 2.88 ns | 2.14 ns | 2.74 ns | 3.36 ns | 2.19 ns |
| comparator noise, an estimate from .noise (at most 0.6 mV) | noise | 0.327 mV | 0.370 mV | 0.236 mV | 0.225 mV | 0.348 mV |
| DAC tracking error at the sample instant (at most 0.59 mV) | dac_tracking | 0.022 mV | 0.061 mV | 0.042 mV | 0.010 mV | 0.094 mV |
| DAC settle margin before the latch clock (at least 10 ns) | dac_settle_margin | 12.3 ns | 16.8 ns | 19.0 ns | 16.0 ns | 16.3 ns |
| lowest top plate (at least -0.2 V) | dac_top_undershoot | -0.173 V | -0.143 V | -0.189 V | -0.172 V | -0.184 V |
| dead time within a bit (at least 0.5 ns) | dac_break_before_make | 2.92 ns | 2.36 ns | 1.44 ns | 3.23 ns | 1.55 ns |
| VSSA after VREF in a bit-8 trial (at least 0.5 ns) | dac_vssa_after_vref | 2.38 ns | 1.63 ns | 0.61 ns | 1.02 ns | 1.67 ns |
| VDDA current in power-down (at most 2 uA) | pd_current | 0.032 uA | 0.61 uA | 0.0005 uA | 0.0001 uA | 1.11 uA |
| VDDD current in power-down, reported | | 6.5 uA | 26 uA | 7.1 uA | 5.2 uA | 44 uA |

The first run of `make crossings` with every block on its schematic (19:35 UTC, commit 098b02b) met every row as well. Its comparator delays were 1.3 to 1.9 ns and its noise 0.31 to 0.51 mV. The bias gave the same figures. The DAC's settle margins were up to 4.8 ns larger and its tracking errors up to 0.008 mV larger, since its top plates then saw the comparator's schematic without wiring.

The offset after auto-zero was run at the one crossing where the preamplifier's headroom is least, ff_low, with 10 fixed-seed samples (`signoff sim sweeps/crossings.toml cmp_offset --corner ff_low --samples 10`, schematic, 2026-12-25): 0.74 mV sigma at CM 0.2 V, 0.46 mV at CM 0.4 V and 0.6 V, against the 2 mV row.

## Mended at the crossings

The first run of `make crossings` (18:19 UTC, commit f9f7fa2) missed two project rows at ff_low: the preamplifier gain was 3.94 at CM 0.2 V and its change over CM 15.4%. With VDDA at 1.62 V the pair's well is closer to its source, so the body effect lifts the source less, and at CM 0.2 V the pair's gds rose 3.4 times. The offset after auto-zero there was 1.24 mV sigma at CM 0.2 V (10 samples). The loads were changed from 8 diode and 6 sink units to 14 and 11, which gives the figures above. The case stays a row: preamp_gain and preamp_gain_spread are judged at every corner in CI and at ff_low here.

## Split supplies

`make split` of 2026-12-25 at 21:59 UTC on commit 2ad22bb, with the comparator core extracted. Both cases are at ff, 125 C, with resistors and capacitors low.

| case | VDDA | VDDD | worst code error (at most 2 LSB) | VDDA power-down current (at most 2 uA) | VDDD power-down current |
|---|---|---|---|---|---|
| ff_vddd_low | 1.98 V | 1.62 V | 0 LSB | 1.11 uA | 26 uA |
| ff_vdda_low | 1.62 V | 1.98 V | 1 LSB | 0.61 uA | 44 uA |

The first split run on the schematic (codes at 19:16 UTC on commit 40b4a87, power-down at 19:43 UTC on commit 098b02b) gave 0 LSB in both cases and the same currents.

The VDDD current with VDDA low equals the one at ff with both supplies at 1.98 V (44.2 uA), so power-down now draws nothing extra from VDDD when VDDA is lower; before PD moved to the VDDD level, the first gate that it drove drew 298 nA from VDDD in that case. The VDDD current is the leakage of the control's cells and the DAC's drivers at 125 C with the clock running, which the specification does not bound.

A first split run with the level shifters at twice their width (commit 40b4a87) read 2.03 uA from VDDA in power-down at ff_vddd_low, over the row: the off pmos of each shifter's inverters leaked 0.3 uA at 1.98 V and 125 C. The shifters went back to their first sizes.
