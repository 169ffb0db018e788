# EURUS-SAR

EURUS-SAR is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro on SKY130 (sky130A, 1.8 V devices) for the sensor interface of a mixed-signal SoC. Each input swings 0 to 1.2 V, so full scale is 2.4 V differential and one LSB is 2.344 mV. Its comparator cancels its own offset by output offset storage, taken once per conversion while the input is sampled.

```
 VINP ─1k─┐                          ┌───────────── cmp_core (VDDA) ───────┐
          ▼                          │                                     │
      ┌────────┐ topp  ┌──────────┐ op │ ┌──────┐  lp  ┌────────────┐      │
      │ cdac P │──────▶│ preamp   │────┼▶│ OOS  │─────▶│ StrongARM  │─┐    │
      └────────┘  (−)  │ PMOS in, │ on │ │ Cc+AZ│  ln  │ latch      │ │SR  │ cmp
      ┌────────┐ topn  │ NMOS     │────┼▶│ TGs  │─────▶│            │─┴─LS─┼──────▶┐
      │ cdac N │──────▶│ diodes   │    │ └──▲───┘      └─────▲──────┘      │       │
      └────────┘  (+)  └────▲─────┘    └────┼────────────────┼─────────────┘       │
 VINN ─1k─┘ ▲  ▲            │ ib_pre (sunk)  │ vlcm, az(LS)   │ clkc(LS)            │
  VREF,VCM ─┘  │ dp[9:0],smp,smpt  ┌─────────┴─────┐   ┌──────┴───────────────────┐ │
               └──── (VDDD) ───────│ sar_bias      │   │ sar_ctrl (SystemVerilog, │◀┘
                                   │ β-multiplier  │   │ VDDD): sample, AZ, trials│── DOUT[9:0], DONE
                      pda (LS) ───▶│ start-up, PD  │   └──────────────────────────┘◀── CLK, RST_N, PD
```

The input is sampled on the bottom plates of two binary-weighted cap_mim_m3_1 arrays while both top plates are held at VCM. The auto-zero switches open first, while the top plates are still held, so the preamplifier's offset is stored on the coupling capacitors with no signal in it. The top-plate switches then open, which is the sample instant, and ten bit trials follow. A bit is kept when V(topn) > V(topp).

## Results

Every figure below was made by the CI run of 2026-12-25 at 22:09 UTC on a clean clone with an empty HOME (`bash .ci/run`, commit 2ad22bb), read from its build/signoff/eurus_sar/spec/values.csv and build/signoff/cmp_core/spec/values.csv. In every bench the comparator core is its layout, extracted with capacitance by Magic; the DAC is its schematic with estimated wire loads and the bias its schematic without them (listed on signoff/pending), since neither is drawn yet. Mismatch rows are the sigma of 30 fixed-seed samples at each corner and comparator common mode, and the worst common mode is given. Corners: tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 125 C.

| figure | row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|---|
| comparator offset sigma after auto-zero | offset_az (stretch offset_az_stretch, 1 mV) | at most 2 mV | 0.62 mV | 0.56 mV | 0.73 mV | extracted core |
| comparator offset sigma before auto-zero | offset_raw (stretch, reported) | at most 2 mV | 4.58 mV | 4.23 mV | 4.89 mV | extracted core, missed (stretch; on signoff/pending) |
| comparator delay at 1 mV overdrive | delay | at most 4 ns | 2.57 ns | 3.92 ns | 1.83 ns | extracted core |
| comparator input noise, an estimate from .noise | noise | at most 0.6 mV rms | 0.28 mV | 0.22 mV | 0.37 mV | extracted core, estimate |
| six DC codes, worst error | codes_tt, codes | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted core |
| power-down current from VDDA | pd_current | at most 2 uA | 0.0018 uA | 0.0001 uA | 1.11 uA | extracted core |
| power at 1 MS/s | power | at most 300 uW | 94.8 uW | | | extracted core, control at gate level |
| bias start-up, worse of a 1 us and 100 us ramp and the pd release | startup | at most 5 us | 0.23 us | 0.32 us | 0.19 us | schematic |
| bias current at the end of each window (project) | bias_current | 3 to 8 uA | 5.05 uA | 3.40 uA | 7.60 uA | schematic |
| ramp through zero, worst code error (3 mismatch samples) | adc_ramp (project) | at most 2 LSB | 0 LSB | | | extracted core |
| top-plate imbalance when az opens | az_top_imbalance (project) | at most 10 mV | 6.0 mV | 8.2 mV | 5.1 mV | extracted core |
| preamplifier gain, lowest over CM 0.2 to 0.6 V | preamp_gain (project) | at least 4 | 5.16 | 5.38 | 4.74 | extracted core |
| preamplifier gain change over CM | preamp_gain_spread (project) | at most 10 % | 2.5 % | 4.3 % | 3.9 % | extracted core |
| DAC tracking error at the sample instant | dac_tracking (project) | at most 0.59 mV | 0.037 mV | 0.011 mV | 0.090 mV | schematic DAC, extracted core as its load |
| DAC settled before the latch clock | dac_settle_margin (project) | at least 10 ns | 19.0 ns | 14.0 ns | 20.1 ns | as above |
| lowest top plate in a trial | dac_top_undershoot (project) | at least -0.2 V | -0.183 V | -0.193 V | -0.160 V | as above |
| dead time within a bit, VSSA after VREF | dac_break_before_make, dac_vssa_after_vref (project) | at least 0.5 ns each | 2.13, 1.17 ns | 3.21, 1.02 ns | 1.55, 1.67 ns | as above |
| SNDR near Nyquist (model) | sndr, sndr_stretch | at least 57 dB | | | | not built yet (the model) |

The six DC codes are exact at every corner on the extracted core. The model's agreement, the control's bench, reset test and flow are not built yet, and signoff/pending lists them with every other open item. The crossings of the ranges and the split supplies are in docs/crossings.md.

## Commands

| command | what it does |
|---|---|
| `make demo` | builds everything and converts the six DC inputs of the specification at the typical corner on the whole transistor circuit, printing each code beside its ideal one (the main job) |
| `make test` | builds everything, runs the measurement tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make` | netlists the xschem leaves, builds the control's views and draws the comparator core into build/ |
| `make layout` | draws cmp_core in Magic from layout/cmp_core.tcl into build/layout/cmp_core.gds |
| `make layout-png` | draws the layout picture docs/cmp_core_layout.png with KLayout's Python |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the specification's ranges (sweeps/crossings.toml) |
| `make split` | outside CI: power-down and DC codes with VDDA and VDDD at opposite ends of their range (sweeps/split.toml) |

## Tools

The project needs these tools on PATH: ngspice 45 (with XSPICE d_cosim and KLU), xschem, Icarus Verilog, Yosys, Magic, tclsh and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list in signoff/pending.

## Blocks

| block | kind | file |
|---|---|---|
| sar_bias | weak-inversion beta multiplier with start-up and power-down | xschem/sar_bias.sch |
| cdac | one side of the capacitive DAC, used twice | xschem/dac_ctl.sch, dac_sw.sch, dac_array.sch, dac_top.sch, cells/cdac.spice |
| cmp_core | preamplifier, output offset storage, StrongARM and SR latch, level shifters | xschem/cmp_preamp.sch, cmp_oos.sch, cmp_latch.sch, ls_up.sch, ls_dn.sch, cells/cmp_core.spice |
| eurus_sar | the analog macro with the control's ports | cells/eurus_sar.spice |
| sar_ctrl | SAR control | rtl/sar_ctrl.sv |

Every leaf is drawn in xschem, wired, with the reason for each size beside its device, except the DAC's binary array (dac_array), which xschem/gen/cdac.tcl types out and which is committed beside it. The levels above the leaves are hand-written SPICE. Wire loads are estimated from each net's length and plate area (0.2 fF/um for the bias's metal1) and written as capacitors, in the schematic or the SPICE level that owns the net, because the kit's wire models cannot be used with the combined model library (its mcm1f value is undefined there). In the benches the control runs as Icarus RTL in d_cosim, except in the power and power-down benches, where its Yosys mapping to sky130_fd_sc_hd runs on the kit's cell SPICE.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | bias, preamplifier, offset storage, latch, level shifters |
| VDDD, VSSD | supply | 1.62 to 1.98 V | SAR control and the DAC's switch drivers |
| VREF | input | 1.2 V | DAC reference |
| VCM | input | 0.4 V | top-plate common mode |
| VINP, VINN | input | 0 to 1.2 V each | differential input, common mode 0.6 V |
| CLK | input | VDDD | 16 MHz, 16 clocks a conversion |
| RST_N | input | VDDD | low active, asynchronous assert, synchronous release |
| PD | input | VDDD | high powers down bias and comparator and holds the control in reset; the comparator core shifts it up to VDDA (pda) for the bias and the preamplifier |
| DOUT[9:0], DONE | output | VDDD | offset binary, code = floor(Vd/LSB) + 512 clipped to 0 to 1023; DONE is high for one cycle when DOUT is new |

## Documents

| file | what it holds |
|---|---|
| docs/review.md | the design review: each finding on the plan and each later case, its fix and the test or run that answers it |
| doc/design_review.rst | the same table in the form the specification keeps it; generated from docs/review.md by scripts/review_rst.tcl (`make review`), and signoff's rebuilt check holds the two equal |
| docs/failures.md | each design failure met, its cause and its fix |
| docs/crossings.md | the runs at the crossings of the ranges and with split supplies |
| signoff/pending | every row not met yet (with its reason and best figure) and every part not built yet |
