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

Every figure below is from the schematic (no layout is extracted yet) and was made by the CI run of 2026-12-25 on a clean clone (`make test`, commit 07bd59c), read from its build/signoff/eurus_sar/spec/values.csv; the CI run before it, at 073f061, gave the same figures. Mismatch rows are the sigma of 30 fixed-seed samples at each corner and comparator common mode; the worst common mode is given. Corners: tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 125 C.

| figure | row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|---|
| comparator offset sigma after auto-zero | offset_az (stretch offset_az_stretch, 1 mV) | at most 2 mV | 0.54 mV | 0.55 mV | 0.71 mV | schematic |
| comparator offset sigma before auto-zero | offset_raw (stretch, reported) | at most 2 mV | 5.16 mV | 4.75 mV | 5.61 mV | schematic, missed (stretch; on signoff/pending) |
| comparator delay at 1 mV overdrive | delay | at most 4 ns | 1.65 ns | 2.43 ns | 1.19 ns | schematic |
| comparator input noise, an estimate from .noise | noise | at most 0.6 mV rms | 0.41 mV | 0.32 mV | 0.52 mV | schematic, estimate |
| six DC codes, worst error | codes_tt, codes | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | schematic |
| power-down current from VDDA | pd_current | at most 2 uA | 0.0009 uA | 0.0001 uA | 0.51 uA | schematic |
| power at 1 MS/s | power | at most 300 uW | 97.4 uW | | | schematic, control at gate level |
| bias start-up, worse of a 1 us and 100 us ramp and the pd release | startup | at most 5 us | 0.23 us | 0.32 us | 0.19 us | schematic |
| ramp through zero, worst code error (3 mismatch samples) | adc_ramp (project) | at most 2 LSB | 1 LSB | | | schematic |
| top-plate imbalance when az opens | az_top_imbalance (project) | at most 10 mV | 6.0 mV | 8.5 mV | 5.1 mV | schematic |
| preamplifier gain, lowest over CM 0.2 to 0.6 V | preamp_gain (project) | at least 4 | 5.00 | 5.12 | 4.46 | schematic |
| preamplifier gain change over CM | preamp_gain_spread (project) | at most 10 % | 2.2 % | 4.3 % | 7.2 % | schematic |
| SNDR near Nyquist (model) | sndr, sndr_stretch | at least 57 dB | | | | not built yet (the model) |

The model's agreement, the control's bench, reset test and flow are not built yet; signoff/pending lists them with every other open item.

### CI time

The same CI run took 40 minutes (2398 s) on 8 cores, over the 30 minute aim (a row on signoff/pending). Building and the measurement tests take seconds. signoff started cmp_offset's 270 runs first, on all 8 cores, for 24 minutes; the converter benches then ran side by side, and the power bench (16 minutes) was the last to end. Times per run are read from each run folder's files:

| bench | runs | each run | core-seconds |
|---|---|---|---|
| cmp_offset | 270 | about 40 s | 11300 |
| power | 1 | 16.1 min | 965 |
| pd_current | 3 | 9.1 min | 1600 |
| adc_dc | 3 | 5.6 to 6.5 min | 1150 |
| adc_ramp | 6 | 2.3 to 2.6 min | 890 |
| cmp_delay | 3 | under 25 s | 64 |
| bias_startup, cmp_gain, cmp_noise | 12 | under 2 s | 8 |
| faults (the start-up slips) | 12 | under 1 s | 3 |

## Commands

| command | what it does |
|---|---|
| `make demo` | builds everything and converts the six DC inputs of the specification at the typical corner on the whole transistor circuit, printing each code beside its ideal one (the main job) |
| `make test` | builds everything, runs the measurement tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make` | netlists the xschem leaves, builds the control's views and draws the comparator core into build/ |
| `make layout` | draws cmp_core in Magic from layout/cmp_core.tcl into build/layout/cmp_core.gds |
| `make layout-png` | draws the layout picture docs/cmp_core_layout.png with KLayout's Python |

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

The comparator core is drawn by layout/cmp_core.tcl, which places the kit's device generators in rows and draws the wiring between them. The input pair is a common centroid (ABBA, two fingers a cell) with a dummy at each end. The diode loads (14 fingers each) and cross-coupled sinks (11 each) are interleaved and mirrored with the halves exchanged, with the odd finger of each sink in a one-finger cell beside the axis and a dummy at each end. The two 9 x 9 um coupling capacitors sit side by side in a ring of ten dummy capacitors with both plates on vssa, each top plate facing the latch and each bottom plate the preamplifier.

The latch path (StrongARM, its buffers, the SR latch, the clock's up-shifter xlsck and the output down-shifter xlsq) is drawn in two rows of its own at the top of the block. The NMOS row faces an upside-down PMOS row across one channel, so every pin of the latch reaches that channel directly. Only lp, ln and vssd pass through the NMOS row, lp and ln in gaps beside the input pair and vssd in a gap of the clock shifter and beyond the output shifter. The StrongARM, its buffers and the SR latch are mirrored about the axis, xlsck sits at the left end and xlsq at the right end, and the PMOS columns of each shifter sit over its NMOS columns. Each latch net has a track written out in the script. ym, clka and yp lie on met1 two tracks apart, and clka's track runs as far right as left, so that it couples into ym and yp alike. The script checks that pins closer than a via's width reach tracks two apart.

The preamplifier, the auto-zero switches and the power-down and auto-zero shifters below the capacitors are still wired by the script's channel router, in which horizontal tracks alternate between met1 and met3, met2 stubs reach the devices, and a net that needs two channels rises through the row between them at a shared guard ring or in a gap. lp and ln rise in mirrored places to the top routed channel and enter the latch channel in mirrored gaps beside the input pair. Every port and the inner nets op, on, lp and ln are labelled on metal in the top cell. A picture is in docs/cmp_core_layout.png.

signoff/cmp_core.toml signs off the drawn core on its own, with the delay row of the specification on the extracted netlist (benches/cmp_delay_core.sp). The run of 2026-12-25 (`signoff run signoff/cmp_core.toml`) gave:

| check or figure | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic and netgen | match |
| cmp_core.area_um2 | 8220 |
| cmp_core.wiring_fF, all extracted wiring capacitance | 460 |
| planted slip layout_cc_plates_reversed | caught by LVS |
| comparator delay at 1 mV, extracted core, limit 4 ns | 2.47 ns at tt, 3.70 ns at ss, 1.80 ns at ff |

The latch nets carry the following capacitance in the extracted netlist of that run (every capacitor on the net added, devices' own contacts and strips included).

| net | fF | net | fF |
|---|---|---|---|
| clka | 11.5 | xlat_sm, xlat_sp | 5.4 |
| xlat_tl | 9.1 | q, qb | 10.0, 9.5 |
| xlat_dm, xlat_dp | 8.1, 8.0 | xlsq_x, xlsq_xb | 6.1, 6.3 |
| xlat_ym, xlat_yp | 10.4, 10.1 | xlsck_x, xlsck_xb | 6.1, 6.1 |

The delay deck run by hand (ngspice on the extracted netlist of that run, kit corners) with ±0.5 mV in place of ±1 mV follows the input at tt and ss but gives one decision at ff, where the schematic still follows it, and with ±0.3 mV it gives one decision at tt. The drawn core's systematic offset is therefore between 0.3 and 0.5 mV at tt and between 0.5 and 1 mV at ff. The ff figure comes from the auto-zero controls, because with the couplings of lp and ln to az, aza and azab moved to ground the same netlist follows ±0.5 mV at ff. The converter still simulates the core's schematic.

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
| signoff/pending | every row not met yet (with its reason and best figure) and every part not built yet |
