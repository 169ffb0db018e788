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

The comparator core is its extracted layout and the bias and the DAC are their schematics, as in CI. The run was `make crossings` of 2026-12-26 at 07:56 UTC on the design of commit 8e831c7, with the clear of the preamplifier outputs, read from build/sweeps/crossings.log. Every row was met.

| figure | row | ss_hot | ff_low | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| bias start-up, worse of both ramps and the pd release (at most 5 us) | startup | 0.39 us | 0.25 us | 0.16 us | 0.27 us | 0.25 us |
| bias current, lower of the two windows (3 to 8 uA) | bias_current | 5.01 uA | 6.36 uA | 4.54 uA | 4.08 uA | 5.28 uA |
| preamplifier gain, lowest over CM 0.2 to 0.6 V (at least 4) | preamp_gain | 5.12 | 4.40 | 5.31 | 5.35 | 4.90 |
| preamplifier gain change over CM (at most 10%) | preamp_gain_spread | 2.0% | 8.4% | 4.2% | 4.5% | 3.0% |
| preamplifier output pole, slowest CM | | 6.1 ns | 4.7 ns | 4.5 ns | 5.3 ns | 5.4 ns |
| comparator delay at 1 mV (at most 4 ns) | delay | 2.90 ns | 2.15 ns | 2.73 ns | 3.36 ns | 2.16 ns |
| comparator noise, an estimate from .noise (at most 0.6 mV) | noise | 0.314 mV | 0.355 mV | 0.226 mV | 0.216 mV | 0.333 mV |
| DAC tracking error at the sample instant (at most 0.59 mV) | dac_tracking | 0.022 mV | 0.064 mV | 0.042 mV | 0.010 mV | 0.094 mV |
| DAC settle margin before the latch clock (at least 10 ns) | dac_settle_margin | 12.3 ns | 16.4 ns | 23.2 ns | 17.8 ns | 16.2 ns |
| lowest top plate (at least -0.2 V) | dac_top_undershoot | -0.173 V | -0.145 V | -0.189 V | -0.172 V | -0.185 V |
| dead time within a bit (at least 0.5 ns) | dac_break_before_make | 2.93 ns | 2.37 ns | 1.44 ns | 3.23 ns | 1.55 ns |
| VSSA after VREF in a bit-8 trial (at least 0.5 ns) | dac_vssa_after_vref | 2.38 ns | 1.63 ns | 0.61 ns | 1.04 ns | 1.66 ns |
| VDDA current in power-down (at most 2 uA) | pd_current | 0.037 uA | 0.80 uA | 0.0006 uA | 0.0001 uA | 1.49 uA |
| VDDD current in power-down, reported | | 6.5 uA | 26 uA | 7.1 uA | 5.2 uA | 44 uA |

The run before the clear (21:59 UTC on 2026-12-25, commit 2ad22bb) met every row as well. It had the same preamplifier gains, output poles 0.4 to 0.6 ns shorter, delays within 0.03 ns of these and noise up to 0.015 mV higher. Its bias currents were 0.4 to 0.6 uA higher and its start-up times up to 0.02 us shorter, because its bias bench still loaded ib_pre with a stand-in lvt diode in place of the preamplifier's tail-mirror diode (changed at commit 4fb94e1). Its VDDA power-down currents were 0.032, 0.61 and 1.11 uA at ss_hot, ff_low and ff_rc_high, and its DAC settle margins at ff_cold and ss_rc_low 4.2 and 1.8 ns smaller.

The first run of `make crossings` with every block on its schematic (19:35 UTC, commit 098b02b) met every row as well. Its comparator delays were 1.3 to 1.9 ns and its noise 0.31 to 0.51 mV. The bias gave the same figures. The DAC's settle margins were up to 4.8 ns larger and its tracking errors up to 0.008 mV larger, since its top plates then saw the comparator's schematic without wiring.

The offset after auto-zero was run at the one crossing where the preamplifier's headroom is least, ff_low, with 10 fixed-seed samples (`signoff sim sweeps/crossings.toml cmp_offset --corner ff_low --samples 10`, schematic, 2026-12-25): 0.74 mV sigma at CM 0.2 V, 0.46 mV at CM 0.4 V and 0.6 V, against the 2 mV row.

## Mended at the crossings

The first run of `make crossings` (18:19 UTC, commit f9f7fa2) missed two project rows at ff_low: the preamplifier gain was 3.94 at CM 0.2 V and its change over CM 15.4%. With VDDA at 1.62 V the pair's well is closer to its source, so the body effect lifts the source less, and at CM 0.2 V the pair's gds rose 3.4 times. The offset after auto-zero there was 1.24 mV sigma at CM 0.2 V (10 samples). The loads were changed from 8 diode and 6 sink units to 14 and 11, which gives the figures above. The case stays a row: preamp_gain and preamp_gain_spread are judged at every corner in CI and at ff_low here.

## Split supplies

`make split` of 2026-12-26 at 08:01 UTC on commit 8e831c7, with the comparator core extracted and the clear of the preamplifier outputs. Both cases are at ff, 125 C, with resistors and capacitors low.

| case | VDDA | VDDD | worst code error (at most 2 LSB) | VDDA power-down current (at most 2 uA) | VDDD power-down current |
|---|---|---|---|---|---|
| ff_vddd_low | 1.98 V | 1.62 V | 0 LSB | 1.49 uA | 26 uA |
| ff_vdda_low | 1.62 V | 1.98 V | 1 LSB | 0.80 uA | 44 uA |

The run before the clear (2026-12-25 at 21:59 UTC, commit 2ad22bb) gave the same code errors and 1.11 and 0.61 uA from VDDA. The first split run on the schematic (codes at 19:16 UTC on commit 40b4a87, power-down at 19:43 UTC on commit 098b02b) gave 0 LSB in both cases and the currents of the run before the clear.

The VDDD current with VDDA low equals the one at ff with both supplies at 1.98 V (44.2 uA), so power-down now draws nothing extra from VDDD when VDDA is lower; before PD moved to the VDDD level, the first gate that it drove drew 298 nA from VDDD in that case. The VDDD current is the leakage of the control's cells and the DAC's drivers at 125 C with the clock running, which the specification does not bound.

A first split run with the level shifters at twice their width (commit 40b4a87) read 2.03 uA from VDDA in power-down at ff_vddd_low, over the row: the off pmos of each shifter's inverters leaked 0.3 uA at 1.98 V and 125 C. The shifters went back to their first sizes.
