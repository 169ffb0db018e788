# EURUS-SAR

EURUS-SAR is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro on SKY130 (sky130A, 1.8 V devices) for the sensor interface of a mixed-signal SoC. Each input swings 0 to 1.2 V, so full scale is 2.4 V differential and one LSB is 2.344 mV. Its comparator cancels its own offset by output offset storage, taken once per conversion while the input is sampled. The datasheet (docs/datasheet.md) is the macro's reference: pins, conversion frame, operating conditions, electrical characteristics, power, area and verification.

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

The input is sampled on the bottom plates of two binary-weighted cap_mim_m3_1 arrays while both top plates are held at VCM. The auto-zero switches open first, while the top plates are still held, so the preamplifier's offset is stored on the coupling capacitors with no signal in it. The top-plate switches then open, which is the sample instant, and ten bit trials follow. A bit is kept when V(topn) > V(topp). After each decision the latch closes a clear across the preamplifier's outputs until it precharges, so that a trial after a small decision starts near balance.

## Results

Every figure below was made by the CI run of 2026-12-26, 07:20 to 07:43 UTC, on a clean clone with an empty HOME (`bash .ci/run`, commit 8e831c7), read from its build/signoff/eurus_sar and build/signoff/cmp_core run folders. Both configurations ended in SIGNOFF PASS. In every transistor bench the comparator core is its layout, extracted with capacitance by Magic; the DAC and the bias are their schematics with estimated wire loads. Mismatch rows are over 30 fixed-seed samples at each corner and comparator common mode (worst common mode given), and the model's rows over 10 samples at each corner. Corners: tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 125 C.

| figure | row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|---|
| comparator offset sigma after auto-zero | offset_az (stretch at 1 mV) | at most 2 mV | 0.59 mV | 0.81 mV | 0.71 mV | extracted core |
| comparator offset sigma before auto-zero | offset_raw (stretch) | at most 2 mV | 4.56 mV | 4.17 mV | 4.86 mV | extracted core; missed, listed |
| comparator delay at 1 mV overdrive | delay | at most 4 ns | 2.56 ns | 3.90 ns | 1.82 ns | extracted core |
| comparator input noise, an estimate from .noise | noise | at most 0.6 mV rms | 0.27 mV | 0.21 mV | 0.35 mV | extracted core, estimate |
| six DC codes, worst error | codes_tt, codes | at most 2 LSB | 0 LSB | 1 LSB | 0 LSB | whole converter, extracted core |
| power-down current from VDDA | pd_current | at most 2 uA | 0.0021 uA | 0.0001 uA | 1.49 uA | whole converter, extracted core |
| power at 1 MS/s | power | at most 300 uW | 96.6 uW | | | whole converter, control at gate level |
| bias start-up, worse of the two ramps and the pd release | startup | at most 5 us | 0.24 us | 0.33 us | 0.20 us | schematic |
| SNDR near Nyquist, lowest sample | sndr (stretch at 59 dB) | at least 57 dB | 60.07 dB | 60.07 dB | 59.15 dB | model |
| model against transistors, six DC inputs | model_agree | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and whole converter |
| control's bench, failed checks | sar_bench | 0 | 0 | | | RTL with the ideal model |
| control's reset test, unknown outputs | sar_reset | 0 | 0 | | | RTL and gate level |
| control through the OpenROAD flow | flow_violations, flow_setup, flow_hold | 0; at least 0 ns | 0; 9.50 ns; 0.11 ns | | | routed, slow and fast corners, 5% derate |

The run took 23.5 minutes on 8 cores; the datasheet's verification section gives the time of each bench. The CI run at commit 8cc8842, which changed documents only, gave the same figures and SIGNOFF PASS on a host that ran every bench 1.4 to 3.2 times as long: 48.1 minutes and about 20,100 core-seconds, over the 12,000 that CI may take, with model_agree over 600 s a run. signoff/pending lists the CI time.

The project's own rows (DAC tracking and settling, top-plate undershoot and dead time, preamplifier gain and its spread over common mode, bias current, the ramp through zero and the top-plate imbalance at auto-zero) were all met in the same run; the datasheet gives them with the rest. The only figure not met is the stretch row offset_raw, the preamplifier's own offset before the output offset storage removes it, which signoff/pending lists.

Without the clear, a comparator whose preamplifier gain near balance was drawn high by mismatch kept enough of its last trial to decide later trials wrongly, and the converter read some DC inputs 4 to 5 LSB off at ss (docs/failures.md). The clear leaves two weaknesses, neither of which the model shows. A comparator whose preamplifier gain near balance is drawn far higher than usual (one of the 30 offset samples at ss, gain 25.7) decides its MSB trial about 1.3 LSB away from its later trials (the datasheet's verification section). And the clear opens on the clock edge that moves the DAC, so after a trial that saturates the preamplifier the next trial's threshold moves by more than 1 LSB at ss: codes just below a major transition read high there, and code 767 is missing (the datasheet's model section).

## Commands

| command | what it does |
|---|---|
| `make demo` | the main job: builds everything and converts the six DC inputs of the specification at the typical corner on the whole transistor circuit, printing each code beside its ideal one |
| `make test` | the tests: builds everything, runs the measurement tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

CI (.ci/run) installs what it needs, runs `make test` and then `make plots`. Other targets:

| target | what it does |
|---|---|
| `make` | netlists the xschem leaves, builds the control's views and draws the comparator core into build/ |
| `make layout`, `make layout-png` | draws cmp_core in Magic from layout/cmp_core.tcl, and its picture with KLayout's Python |
| `make plots` | the datasheet's curves from the runs that `make test` left in build/signoff |
| `make flow` | the control through the stock OpenROAD flow |
| `make crossings`, `make split` | outside CI: each block's shortest bench at the crossings of the specification's ranges, and the two supplies at opposite ends (docs/crossings.md) |
| `make sine` | outside CI: 32 conversions of the near-Nyquist sine on the whole transistor converter against the model, at tt and ss |

## Where each view lives

| view | files |
|---|---|
| leaf schematics (xschem) | xschem/*.sch; the DAC's binary array is typed out by xschem/gen/cdac.tcl, committed beside it |
| block netlists above the leaves | cells/cdac.spice, cells/cmp_core.spice, cells/eurus_sar.spice |
| comparator core layout | layout/cmp_core.tcl (Magic), extracted by signoff/cmp_core.toml |
| SAR control | rtl/sar_ctrl.sv; its flow in flow/ |
| real-number model | model/eurus_sar_model.sv |
| benches | benches/ (ngspice decks, and Tcl command benches for the offset bisection, the model and the control) |
| measurements and their tests | meas/, tests/ (inputs the project writes in tests/cases, planted faults in tests/faults) |
| sign-off configurations | signoff/eurus_sar.toml (the converter, with the locked limits in signoff/eurus_sar.limits.toml), signoff/cmp_core.toml (the drawn core) |
| open items | signoff/pending: every row not met, with its reason and best figure |
| documents | docs/datasheet.md, docs/review.md (the design review and the runs that answer it; docs/design_review.rst is generated from it), docs/failures.md, docs/crossings.md; doc is the same folder |

Every leaf is drawn in xschem, wired, with the reason for each size beside its device. Wire loads are estimated from each net's length and plate area (0.2 fF/um for the bias's metal1) and written as capacitors, in the schematic or the SPICE level that owns the net, because the kit's wire models cannot be used with the combined model library (its mcm1f value is undefined there). In the benches the control runs as Icarus RTL in d_cosim, except in the power and power-down benches, where its Yosys mapping to sky130_fd_sc_hd runs on the kit's cell SPICE.

## Tools

The project needs these tools on PATH: ngspice 45 (with XSPICE d_cosim and KLU), xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts (FLOW_HOME), gnuplot, tclsh and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list in signoff/pending.
