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

### Comparator core, schematic and extracted

The schematic figures are from `signoff sim signoff/eurus_sar.toml cmp_offset cmp_delay --schematic` of 2026-12-25 on commit eee01fa (before the latch tail and the output shifter were resized at 2ad22bb, so its delay column is of the smaller devices; not rerun since), and the extracted figures from the CI run above. Offset is the sigma of 30 samples at the worst comparator common mode.

| figure | limit | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|---|
| offset sigma after auto-zero | at most 2 mV | 0.51 mV | 0.58 mV | 0.51 mV | 0.54 mV | 0.53 mV | 0.63 mV |
| offset sigma before auto-zero | at most 2 mV (stretch) | 4.36 mV | 3.92 mV | 3.96 mV | 3.56 mV | 4.76 mV | 4.20 mV |
| delay at 1 mV overdrive | at most 4 ns | 1.57 ns | 2.56 ns | 2.24 ns | 3.88 ns | 1.17 ns | 1.85 ns |

### CI time

The same CI run took 14.5 minutes (868 s) on 8 cores, while three other jobs on the machine were mostly reading and editing. Building, drawing the core and the measurement tests take under 25 s, and signoff/cmp_core.toml (DRC, LVS, extraction, its delay row and the layout slip) about 60 s. signoff/eurus_sar.toml then ran its 270 offset bisections first, on all cores, and the converter benches after them, for 13.4 minutes. Times per run are read from each run folder's files, and add up to about 6,300 core-seconds.

| bench | runs | each run | core-seconds |
|---|---|---|---|
| cmp_offset | 270 | 8 to 19 s | 3212 |
| adc_dc | 3 | 372 to 387 s | 1134 |
| adc_ramp | 6 | 126 to 145 s | 821 |
| dac_settle | 3 | 88 to 121 s | 329 |
| power | 1 | 303 s | 303 |
| pd_current | 3 | 69 to 83 s | 225 |
| cmp_delay (converter and core configurations) | 6 | 33 to 47 s | 233 |
| bias_startup, cmp_gain, cmp_noise | 12 | under 2 s | 10 |
| faults (two start-up slips, one layout slip) | 13 | under 7 s each | 7 |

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

The comparator core's leaves (cmp_preamp, cmp_oos, cmp_latch, ls_up and ls_dn) are drawn in xschem, wired, with the reason for each size beside its device. The DAC's leaves and sar_bias are still typed out by xschem/gen/gen_sch.tcl from the device tables beside it (one table a cell, with the reason for each size), so for those cells the tables are the sources and the .sch files are generated. The levels above the leaves are hand-written SPICE. In the benches the control runs as Icarus RTL in d_cosim, except in the power and power-down benches, where its Yosys mapping to sky130_fd_sc_hd runs on the kit's cell SPICE.

## Layout

The comparator core is drawn by layout/cmp_core.tcl, which places the kit's device generators in rows and draws the wiring between them. The input pair is a common centroid (ABBA, two fingers a cell, the drain in the middle of each cell and the tail on its outer strips) with a dummy at each end. The diode loads (14 fingers each) and cross-coupled sinks (11 each) are interleaved and mirrored with the halves exchanged, with the odd finger of each sink in a one-finger cell beside the axis and a dummy at each end. The two 9 x 9 um coupling capacitors sit side by side in a ring of ten dummy capacitors with both plates on vssa, each top plate facing the latch and each bottom plate the preamplifier.

The latch path (StrongARM, its buffers, the SR latch, the clock's up-shifter xlsck and the output down-shifter xlsq) is drawn in two rows of its own at the top of the block. The NMOS row faces an upside-down PMOS row across one channel, so every pin of the latch reaches that channel directly. Only lp, ln and vssd pass through the NMOS row, lp and ln in gaps beside the input pair and vssd in a gap of the clock shifter and beyond the output shifter. The StrongARM, its buffers and the SR latch are mirrored about the axis, xlsck sits at the left end and xlsq at the right end, and the PMOS columns of each shifter sit over its NMOS columns. Each latch net has a track written out in the script. ym, clka and yp lie on met1 two tracks apart, and clka's track runs as far right as left, so that it couples into ym and yp alike. The script checks that pins closer than a via's width reach tracks two apart.

The rows below the capacitors (preamplifier, auto-zero switches, power-down and auto-zero shifters) are wired from two tables in the script, one of each channel's tracks and one of every riser's place. Horizontal tracks alternate between met1 and met3, met2 stubs reach the devices, and a net that needs two channels rises through the row between them at a shared guard ring or in a gap. The script checks the tables' rules and stops on a break. op and on run the width of the loads in the channel between the loads and the pair, with vssa on the track between them and the tail's track above both, and they rise at mirrored rings between strips of vssa or of the tail, never beside a strip of the other. lp and ln rise in mirrored places to the top channel and enter the latch channel in mirrored gaps beside the input pair. Every port and the inner nets op, on, lp and ln are labelled on metal in the top cell. A picture is in docs/cmp_core_layout.png.

signoff/cmp_core.toml signs off the drawn core on its own, with the delay row of the specification on the extracted netlist (benches/cmp_delay_core.sp). In the CI run above it ended in SIGNOFF PASS:

| check or figure | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic and netgen | match |
| cmp_core.area_um2 | 8052 |
| cmp_core.wiring_fF, all extracted wiring capacitance | 451 |
| planted slip layout_cc_plates_reversed | caught by LVS |
| comparator delay at 1 mV, extracted core, limit 4 ns | 2.57 ns at tt, 3.92 ns at ss, 1.83 ns at ff |

The latch nets carried the following capacitance in the extracted netlist of commit c29e112, where the clock's up-shifter was still drawn at twice its present width (every capacitor on the net added, devices' own contacts and strips included).

| net | fF | net | fF |
|---|---|---|---|
| clka | 11.5 | xlat_sm, xlat_sp | 5.4 |
| xlat_tl | 9.1 | q, qb | 10.0, 9.5 |
| xlat_dm, xlat_dp | 8.1, 8.0 | xlsq_x, xlsq_xb | 6.1, 6.3 |
| xlat_ym, xlat_yp | 10.4, 10.1 | xlsck_x, xlsck_xb | 6.1, 6.1 |

The drawn core has a systematic offset that the schematic lacks. Over the 30 samples of the CI run the mean offset after auto-zero is -0.17 mV at tt, -0.41 to -0.42 mV at ss and -0.22 mV at ff, beside the sigma that the row judges. The preamplifier's outputs carry 27 and 28 fF to vssa and 5.6 fF from op to on in the extracted netlist, so its output pole is 6.2 ns at ss (signoff sim cmp_gain, extracted) against 2.8 to 3.7 ns on the schematic. In the first drawing op and on were coupled by 14.8 fF, the pole was 7.4 ns at ss and the codes read 4 LSB off there (docs/failures.md). Every converter bench simulates this extracted core.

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
