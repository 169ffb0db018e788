# EURUS-SAR datasheet

EURUS-SAR is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro on SKY130 (sky130A, 1.8 V devices). It converts two inputs of 0 to 1.2 V each, so full scale is 2.4 V differential and one LSB is 2.344 mV. The input is sampled on the bottom plates of two binary-weighted cap_mim_m3_1 arrays. The comparator is a PMOS-input preamplifier with diode-connected loads, followed by output offset storage on two coupling capacitors, a StrongARM latch and an SR latch. Its offset is stored once per conversion while the input is sampled, with no signal on the top plates, and is cancelled in every one of the ten bit trials that follow. After each decision the latch closes a clear across the preamplifier's outputs until it precharges, so that a trial after a small decision starts near balance. A beta-multiplier reference biases the comparator, and a synchronous SAR control on the digital supply sequences sampling, auto-zero and the trials.

## Block diagram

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

LS marks a level shifter with no static current between VDDD and VDDA (az, clkc and PD up, cmp down). The diagram leaves out the clear (cmp_clear): two series nmos pairs across op and on, gated from the latch's sm and sp through inverters.

| block | function | source |
|---|---|---|
| sar_bias | weak-inversion beta multiplier, 5 uA sunk from the preamplifier's tail mirror, latch common mode vlcm; start-up injector and power-down devices | xschem/sar_bias.sch |
| cdac | one side of the DAC: 1024 units of cap_mim_m3_1 (1 x 1 um) in binary bits 512 to 1 and a dummy, bottom-plate input switches, break-before-make switch drivers on VDDD; used twice | xschem/dac_ctl.sch, dac_sw.sch, dac_array.sch, dac_top.sch, cells/cdac.spice |
| cmp_core | preamplifier (20 uA tail), output offset storage (two 9 x 9 um MIM capacitors and transmission-gate auto-zero switches), StrongARM and SR latch, the clear of the preamplifier's outputs after each decision, level shifters | xschem/cmp_preamp.sch, cmp_oos.sch, cmp_latch.sch, cmp_clear.sch, ls_up.sch, ls_dn.sch, cells/cmp_core.spice; layout/cmp_core.tcl |
| sar_ctrl | sampling, auto-zero and trial sequence, 80-cycle start-up wait, output register | rtl/sar_ctrl.sv |
| eurus_sar | the analog macro with the control's ports | cells/eurus_sar.spice |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | bias, preamplifier, offset storage, latch, level shifters |
| VDDD, VSSD | supply | 1.62 to 1.98 V | SAR control and the DAC's switch drivers |
| VREF | input | 1.2 V | DAC reference |
| VCM | input | 0.4 V | top-plate common mode |
| VINP, VINN | input | 0 to 1.2 V each | differential input, common mode 0.6 V |
| CLK | input | VDDD | 16 MHz, 16 clocks a conversion |
| RST_N | input | VDDD | low active, asynchronous assert, synchronous release through two flops; held low until VDDA is in range |
| PD | input | VDDD | high powers down the bias and the comparator and holds the control in reset |
| DOUT[9:0] | output | VDDD | offset binary, code = floor(Vd / LSB) + 512, clipped to 0 and 1023 |
| DONE | output | VDDD | high for one cycle when DOUT is new |

## Conversion frame

A conversion takes 16 cycles of CLK (62.5 ns). The cycle numbers below count from the rising edge that starts each cycle.

| edge | action |
|---|---|
| cycle 14, falling | bottom plates go to VINP and VINN and track for five cycles; the top plates and the auto-zero switches are already closed |
| cycle 3, rising | az opens while smpt still holds both top plates at VCM, so the preamplifier's offset is stored on the coupling capacitors without any signal |
| cycle 3, falling | smpt opens: the sample instant |
| cycle 4 to 13, rising | trial of bit 9 to bit 0: the first rising edge takes the bottom plates off the input, later ones set the bit under trial and store the previous decision |
| cycle 4 to 13, second half | clkc high: the latch decides |
| cycle 14, rising | DOUT and DONE are updated; smpt and az close before the bottom plates return to the input |

DOUT holds a code from the cycle-14 rising edge, 10.5 cycles (656 ns) after its sample instant, until the next DONE. After RST_N or PD is released, the control waits 80 cycles (5 us, the start-up limit of the bias) before its first frame, which starts on the 82nd rising edge after the release, and the first DONE comes on the 98th. sar_bench checks that the first frame starts on the 82nd edge. A reset or a power-down in the middle of a conversion abandons that conversion, and the next one starts after the wait.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| VDDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| VREF | | 1.2 | | V |
| VCM | | 0.4 | | V |
| each input | 0 | | 1.2 | V |
| input common mode | | 0.6 | | V |
| input source resistance | | 1 | | kOhm |
| CLK | | 16 | | MHz |

The two supplies are independent within their range. VREF and VCM are driven from outside the macro (10 Ohm with 1 nF, and 100 Ohm with 100 pF, in every bench).

## Electrical characteristics

Corners: tt is 1.8 V and 27 C; ss is 1.62 V, -40 C with resistors and capacitors high; ff is 1.98 V, 125 C with them low. Min and max are over the three corners, and typ is tt. Offset figures are over 30 fixed-seed mismatch samples at each corner and comparator common mode (0.2, 0.4 and 0.6 V), and the SNDR over 10 samples at each corner. The comparator core is its extracted layout in every figure marked extracted; the DAC and the bias are their schematics with estimated wire loads. Every figure is from the CI run of 2026-12-26 at commit 8e831c7 (Verification).

| parameter | conditions | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| resolution | | | 10 | | bit | |
| conversion rate | CLK 16 MHz | | 1 | | MS/s | |
| SNDR | 495.4 kHz, -0.5 dBFS, lowest sample of each corner | 59.15 | 60.07 | 60.07 | dB | model |
| SNDR without mismatch | tt | | 60.45 | | dB | model |
| DC code error, worst of six inputs | Vd = ±1.08, ±0.648, ±0.216 V through 1 kOhm, no mismatch | 0 | 0 | 1 | LSB | whole converter, extracted core |
| model against transistors | the same six inputs | 1 | 1 | 1 | LSB | model and whole converter |
| comparator offset after auto-zero, sigma | worst CM | 0.59 | 0.59 | 0.81 | mV | extracted core |
| comparator offset after auto-zero, mean | | -0.26 | -0.07 | -0.07 | mV | extracted core |
| comparator offset before auto-zero, sigma | worst CM | 4.17 | 4.56 | 4.86 | mV | extracted core |
| comparator delay, clkc to cmp | 1 mV overdrive, worse polarity | 1.82 | 2.56 | 3.90 | ns | extracted core |
| comparator input noise | estimate from .noise of the preamplifier plus kT/C of the storage capacitors | 0.21 | 0.27 | 0.35 | mV rms | extracted core, estimate |
| latch's own noise at the comparator input | estimate from .noise over the latch's integration time | | 0.07 | | mV rms | latch schematic, estimate |
| preamplifier gain, lowest over CM | | 4.74 | 5.16 | 5.38 | | extracted core |
| preamplifier gain change over CM | | 2.5 | 2.5 | 4.3 | % | extracted core |
| DAC tracking error at the sample instant | worst input and previous code | 0.011 | 0.028 | 0.089 | mV | schematic DAC |
| DAC settled before the latch clock | | 14.2 | 19.4 | 19.7 | ns | schematic DAC |
| total power | 1 MS/s | | 96.6 | | uW | whole converter, extracted core, control at gate level |
| VDDA current in power-down | | 0.0001 | 0.0021 | 1.49 | uA | whole converter, extracted core |
| bias start-up | after a 1 us or 100 us supply ramp and after PD release, to within 2% | 0.20 | 0.24 | 0.33 | us | schematic |
| bias current ib_pre | into the preamplifier's tail-mirror diode | 3.04 | 4.58 | 7.01 | uA | schematic |

The latch noise figure is from the model_sndr run at tt without mismatch. The model and the transistors part by 1 LSB on one or two of the six inputs at each corner: 604 against the model's 603 at Vd = +0.216 V at tt, 973 against 972 at +1.08 V and 420 against 419 at -0.216 V at ss, and 972 against 971 and 604 against 603 at ff. The DC code error at ss is those two transistor codes, 973 and 420 for 972 and 419, which lie 0.47 and 0.37 mV below the next code threshold, while the comparator's threshold at nominal ss sits 0.43 mV below zero (the offset bisection of model_agree at ss).

## The model and the SNDR

The SNDR is shown by a real-number model of the analog macro (model/eurus_sar_model.sv), run with the control's RTL in Icarus on 4096 conversions of a coherent 495.4 kHz sine (bin 2029) at -0.5 dBFS. Its parameters come from block simulations that each model_sndr run makes at its own corner and mismatch sample, on the extracted comparator core:

| parameter | from |
|---|---|
| bit weights of both DAC sides | carry steps of about one LSB near VCM (model_dac) |
| top-plate capacitance, for kT/C | a 10 fC test charge into each top plate (model_dac) |
| tracking time constant against input level | a ramp through the 1 kOhm source (model_dac) |
| top-plate leak at three levels | code holds (model_dac) |
| comparator offset after auto-zero | the bisection of cmp_offset at CM 0.4 V, on a trial that follows a decision |
| decision delay against overdrive | one transient with eight overdrives from 100 to 0.2 mV (model_delay) |
| comparator noise, an estimate from .noise | cmp_noise, and latch_noise for the StrongARM's pair over its integration time, referred to the input |

Each run prints the parameters it used in its log. model_agree runs the model and the whole transistor converter on the six DC inputs at each corner.

The comparator's memory of its last trial is held down by the clear: after each decision the preamplifier's outputs are shorted until the latch precharges, so that a trial after a small decision starts near balance. After decisions within ±30 mV, what is left moves the offset by up to 0.40 mV between a trial that follows a +30 mV decision and one that follows a -30 mV decision, and by 0.01 mV between +2 and -2 mV decisions (ngspice by hand at ss, CM 0.4 V, extracted core of commit fc684f5; docs/failures.md). A trial that saturates the preamplifier leaves more: the clear opens on the clock edge that moves the DAC, and until the top plates have moved the preamplifier amplifies the last trial's input again, so after such a trial the next trial's threshold moves by more than 1 LSB at ss. Codes just below a major transition therefore read high at ss, and code 767 is missing there (docs/failures.md). No bench of the project reaches this case, and the model leaves it out, so the model's SNDR at ss is higher than the converter's. The model has no term for the smaller memory either, nor for a comparator of unusually high preamplifier gain whose first trial decides about 3 mV away from its later ones (one offset sample of 30 at ss, Verification). Because every trial but the first follows a clear, the offset that cmp_offset and the model take is bisected on a trial that follows a decision at the same input. Before the clear, a comparator whose preamplifier gain near balance was 12 to 20 (mismatch sample 10) kept so much of its last trial that it decided a 10 mV trial wrongly after a -30 mV one, and the converter read some DC inputs 4 to 5 LSB off at ss (docs/failures.md).

### The transistor converter on the sine

`make sine` converts 32 samples of the same near-Nyquist sine on the whole transistor converter, with the extracted core, and compares each code with the model's on the same input samples. The codes are compared with each other, not with the ideal ones, since both follow the sampled value.

| corner | run | equal | 1 LSB apart | 2 LSB or more apart |
|---|---|---|---|---|
| tt | 2026-12-26 at 06:47 UTC, commit f9c2cce, with the clear | 18 | 14 | 0 |
| ss | the same run | 9 | 23 | 0 |
| tt | 2026-12-25, commit df0f161, before the clear | 20 | 12 | 0 |
| ss | 2026-12-26 at 00:50 UTC, the circuits and model of commit ea436bd, before the clear | 9 | 19 | 5 (2, 3, 3, 4 and 5 LSB) |

Before the clear the model and the transistors parted by up to 5 LSB on the sine at ss, where the six DC inputs agreed exactly: the comparator's memory, which the model has no term for. With the clear no code is more than 1 LSB from the model's at either corner, and the mean difference is 0.06 LSB at tt and -0.03 LSB at ss. The transistor transient has no noise while the model draws its own, so single-LSB differences are expected where a sample lies near a code edge. Each corner's transistor run took about 27 minutes.

## Power

Power is measured at tt over two conversions, with the control as its gate-level netlist on the kit's cell models.

| supply | blocks | power |
|---|---|---|
| VDDA | bias, preamplifier, latch, clear, level shifters | 53.9 uW |
| VDDD | control, DAC switch drivers | 35.8 uW |
| VREF | DAC | 6.8 uW |
| total | | 96.6 uW |

VDDA carries the bias and the preamplifier's 20 uA tail. The latch and the clear's drivers draw current only when they switch.

## Power-down

PD is a VDDD-level pin. It holds the control in reset, and the comparator core shifts it up to VDDA (pda) for the bias and the preamplifier. The bias's injector is switched off through a series device and its sense node is re-armed, the mirror gates are pulled to their rails and the preamplifier's tail is off. The latch draws no static current. The DAC stays static. After PD is released the bias settles within the start-up figure above, and the control waits 80 cycles before its first frame (Conversion frame).

| current in power-down | tt | ss | ff | unit |
|---|---|---|---|---|
| VDDA | 0.0021 | 0.0001 | 1.49 | uA |
| VDDD | 6.3 | 5.2 | 44 | uA |

VDDD's current is the leakage of the control's standard cells and of the DAC's switch drivers, which the specification does not bound. At ff, 125 C, VDDA's current is leakage, 0.38 uA of it from the clear's four driver inverters and the wider latch buffers.

## Area

| part | area | from |
|---|---|---|
| comparator core | 9125 um2 | extracted layout (cmp_core.area_um2) |
| SAR control | 2514 um2 of cells (273 cells, 67 of them taps), 5260 um2 die | sky130_fd_sc_hd flow |
| DAC capacitors, both sides | at least 6940 um2 | 2048 units of 1 x 1 um at the kit's 0.84 um capacitor spacing, not drawn |

The DAC's switches and the bias are not drawn yet, so the macro's area is known only as more than the sum above, about 21,300 um2, against the 0.05 mm2 of the plan.

## SAR control

The control (rtl/sar_ctrl.sv) is synchronous on CLK and waits 80 cycles after reset or power-down. Its own checks:

| check | result |
|---|---|
| sar_bench: frame timing, ten trials, DONE, codes of 28 inputs against the ideal ones (both ends and over-range among them), a PD and an RST_N pulse in the middle of a conversion | 0 failed of 10,794 checks |
| sar_reset: every register unknown at start, the RTL and its gate-level netlist | 0 unknown outputs, 0 differences |
| OpenROAD flow, sky130_fd_sc_hd at 16 MHz, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) with a 5% derate | 0 routing violations, setup slack 9.50 ns, hold slack 0.11 ns |

The converter benches build the same control with a 16-cycle wait, which still covers the slowest bias start-up (0.33 us at ss) three times over.

## Layout

The comparator core is drawn by layout/cmp_core.tcl, which places the kit's device generators in rows and draws the wiring between them. The input pair is a common centroid (ABBA, two fingers a cell, the drain in the middle of each cell and the tail on its outer strips) with a dummy at each end. The diode loads (14 fingers each) and cross-coupled sinks (11 each) are interleaved and mirrored with the halves exchanged, with the odd finger of each sink in a one-finger cell beside the axis and a dummy at each end. The two 9 x 9 um coupling capacitors sit side by side in a ring of ten dummy capacitors with both plates on vssa, each top plate facing the latch and each bottom plate the preamplifier.

The latch path (StrongARM, its buffers, the SR latch, the clock's up-shifter xlsck and the output down-shifter xlsq) is drawn in two rows of its own at the top of the block. The NMOS row faces an upside-down PMOS row across one channel, so every pin of the latch reaches that channel directly. Only lp, ln and vssd pass through the NMOS row, lp and ln in gaps beside the input pair and vssd in a gap of the clock shifter and beyond the output shifter. The StrongARM, its buffers and the SR latch are mirrored about the axis, xlsck sits at the left end and xlsq at the right end, and the PMOS columns of each shifter sit over its NMOS columns. Each latch net has a track written out in the script. ym, clka and yp lie on met1 two tracks apart, and clka's track runs as far right as left, so that it couples into ym and yp alike. The script checks that pins closer than a via's width reach tracks two apart.

The rows below the capacitors (preamplifier, auto-zero switches, power-down and auto-zero shifters) are wired from two tables in the script, one of each channel's tracks and one of every riser's place. Horizontal tracks alternate between met1 and met3, met2 stubs reach the devices, and a net that needs two channels rises through the row between them at a shared guard ring or in a gap. The script checks the tables' rules and stops on a break. op and on run the width of the loads in the channel between the loads and the pair, with vssa on the track between them and the tail's track above both, and they rise at mirrored rings between strips of vssa or of the tail, never beside a strip of the other. lp and ln rise in mirrored places to the top channel and enter the latch channel in mirrored gaps beside the input pair. Every port and the inner nets op, on, lp and ln are labelled on metal in the top cell. The picture below is drawn from the layout by `make layout-png`.

The clear's four switches stand at the two ends of the loads row, one series pair at each end, in svt devices kept 1 um from the lvt loads, and op and on run out to them in the channel below the loads. Their drivers, four minimum inverters, stand beside the latch's buffers in the latch rows, so that sm and sp each carry one inverter and ym and yp nothing. The four gate lines drop on met2 in one piece from the top channel to the channel above the loads, outside every row, smc and ypc at the left and spc and ymc at the right.

signoff/cmp_core.toml signs off the drawn core on its own, with the delay row of the specification on the extracted netlist (benches/cmp_delay_core.sp). In the CI run above it ended in SIGNOFF PASS:

| check or figure | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic and netgen | match |
| cmp_core.area_um2 | 9125 |
| cmp_core.wiring_fF, all extracted wiring capacitance | 528 |
| planted slip layout_cc_plates_reversed | caught by LVS |
| comparator delay at 1 mV, extracted core, limit 4 ns | 2.56 ns at tt, 3.90 ns at ss, 1.82 ns at ff |

The latch nets carried the following capacitance in the extracted netlist of commit c29e112, where the clock's up-shifter was still drawn at twice its present width (every capacitor on the net added, devices' own contacts and strips included).

| net | fF | net | fF |
|---|---|---|---|
| clka | 11.5 | xlat_sm, xlat_sp | 5.4 |
| xlat_tl | 9.1 | q, qb | 10.0, 9.5 |
| xlat_dm, xlat_dp | 8.1, 8.0 | xlsq_x, xlsq_xb | 6.1, 6.3 |
| xlat_ym, xlat_yp | 10.4, 10.1 | xlsck_x, xlsck_xb | 6.1, 6.1 |

The drawn core has a systematic offset that the schematic lacks. Over the 30 samples of the CI run the mean offset after auto-zero is -0.07 mV at tt, -0.25 to -0.26 mV at ss and -0.16 to -0.17 mV at ff, beside the sigma that the row judges. The preamplifier's outputs carry 58.3 and 55.5 fF of extracted wiring capacitance, 5 fF more than before op and on were run out to the clear's switches, so its output pole is 6.8 ns at ss (signoff sim cmp_gain, extracted, commit fc684f5; 6.2 ns before the clear) against 2.8 to 3.7 ns on the schematic. In the first drawing op and on were coupled by 14.8 fF, the pole was 7.4 ns at ss and the codes read 4 LSB off there (the failure notes). Every converter bench simulates this extracted core.

![comparator core](cmp_core_layout.png)

## Curves

The curves are drawn by `make plots` (scripts/plots.tcl, gnuplot) from the run folders of the CI run of commit 8e831c7.

The model's output spectrum at its lowest SNDR (ff, sample 9, 59.15 dB), 4096 conversions without a window:

![model spectrum](plot_spectrum.png)

Offset after auto-zero against the comparator's common mode, each of the 30 samples and their sigma, on the extracted core:

![offset after auto-zero against common mode](plot_offset_cm.png)

Code error of the six DC inputs at each corner, whole converter with the extracted core:

![code error of the DC inputs](plot_codes.png)

Bias current into the preamplifier's tail mirror after a 1 us and a 100 us supply ramp, schematic:

![bias start-up](plot_bias_startup.png)

## Verification

### Comparator core, schematic and extracted

The schematic figures are from `signoff sim signoff/eurus_sar.toml cmp_offset cmp_delay --schematic` of 2026-12-26 at 07:46 UTC on commit 8e831c7, and the extracted figures from the CI run of the same commit. Offset is the sigma of 30 samples at the worst comparator common mode.

| figure | limit | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|---|
| offset sigma after auto-zero | at most 2 mV | 0.43 mV | 0.59 mV | 0.42 mV | 0.81 mV | 0.51 mV | 0.71 mV |
| offset sigma before auto-zero | at most 2 mV (stretch) | 4.68 mV | 4.56 mV | 4.27 mV | 4.17 mV | 4.99 mV | 4.86 mV |
| delay at 1 mV overdrive | at most 4 ns | 1.51 ns | 2.56 ns | 2.14 ns | 3.90 ns | 1.12 ns | 1.82 ns |

The extracted core is slower than its schematic because the drawn wiring loads the preamplifier's outputs and the latch nets, and its offset sigma after auto-zero is up to 0.4 mV larger, with a mean of -0.07 to -0.26 mV that the schematic lacks. At ss one of the 30 extracted samples (30) reads +2.7 to +2.9 mV after auto-zero: its preamplifier's gain near balance is 25.7 where the others lie near 5.5, and the same bisection on the first trial after auto-zero gives -0.12 to -0.27 mV for it (the deck without the earlier clkc pulse, signoff sim cmp_offset --corner ss --samples 30, 2026-12-26, commit 8e831c7). That comparator's MSB trial thus decides about 3 mV (1.3 LSB) away from its later trials, an error at mid-scale that the model, with one offset for every trial, does not show. Without that sample the ss sigma is 0.56 to 0.57 mV, and on the first trial after auto-zero it is 0.52 to 0.53 mV with it.

### CI time

The CI run of 2026-12-26 at commit 8e831c7 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, nothing else running) took 23.5 minutes (1408 s), from 07:20 to 07:43 UTC, and ended in SIGNOFF PASS for both configurations. Building, drawing the core, the 74 measurement tests and signoff/cmp_core.toml took the first minute. signoff/eurus_sar.toml then ran its 270 offset bisections first, on all cores, from 07:21 to 07:30, the converter, model and control benches after them until 07:42:38, and its four planted faults last (44 s). Times per run are read from each run folder's files, and add up to about 10,100 core-seconds in signoff/eurus_sar.toml.

| bench | runs | each run, 8e831c7 | core-seconds, 8e831c7 | each run, 8cc8842 | core-seconds, 8cc8842 |
|---|---|---|---|---|---|
| cmp_offset | 270 | 13.5 to 23.0 s | 4539 | 21.0 to 45.9 s | 8433 |
| model_sndr | 31 | 62 to 82 s | 2183 | 118 to 146 s | 4080 |
| model_agree | 3 | 318 to 325 s | 960 | 709 to 731 s | 2169 |
| adc_dc | 3 | 278 to 299 s | 870 | 495 to 517 s | 1522 |
| adc_ramp | 6 | 94 to 108 s | 608 | 219 to 249 s | 1422 |
| dac_settle | 3 | 104 to 146 s | 368 | 344 to 482 s | 1193 |
| power | 1 | 237 s | 237 | 350 s | 350 |
| cmp_delay | 3 | 34 to 41 s | 116 | 52 to 87 s | 215 |
| pd_current | 3 | 32 to 41 s | 113 | 51 to 54 s | 158 |
| sar_flow | 1 | 89 s | 89 | 154 s | 154 |
| bias_startup, cmp_gain, cmp_noise, sar_bench, sar_reset | 14 | under 2 s | 10 | 2.0 s at most | 18 |

The CI run of 2026-12-26 at commit 8cc8842, which changed documents only and ran the circuits, benches and model of 8e831c7, ran on this session's 8-core host from 19:10 to 19:58 UTC (`bash .ci/run` on a clean clone with an empty HOME). It ended in SIGNOFF PASS for both configurations, and the worst figures of its signoff/eurus_sar.toml rows that this datasheet gives (offset, delay, noise, codes, power-down current, power, start-up, bias current, gain, DAC tracking and settling, SNDR, model agreement and slack) are unchanged. It took 48.1 minutes and 20,109 core-seconds of user and system time (/usr/bin/time), 19,715 of them in the run folders of signoff/eurus_sar.toml, over the 12,000 core-seconds that CI may take, and each model_agree run took more than the 600 s that one run may take. Each bench took 1.4 to 3.2 times its core-seconds of 8e831c7. A run alone on that host was as slow: the nominal cmp_offset run at tt and CM 0.4 V took 36.9 s with nothing else running (`signoff sim signoff/eurus_sar.toml cmp_offset --corner tt --samples 0 --at vcm=0.4`, after the CI run). signoff/pending lists the CI time.

The run before it, at 4fb94e1, took 30.2 minutes and about 12,600 core-seconds. Three changes took the time off: the offset bisection starts from 4 sigma of the measured offsets (3.2 mV) with a 50 ns step cap in the quiet cycles and repeats one trial in place of three, the model's DAC bench runs at trtol 20 with a 10 ns cap (40% faster, the same bit weights within 0.01 LSB), and pd_current averages over 0.25 to 0.5 us. The comparator's clear and the decision that now precedes each measured trial made every offset bisection slower, 13.5 to 23 s against 6.7 to 11 s on the core before the clear (signoff sim cmp_offset at tt with 8 samples and at ss with 2, 2026-12-26, commit 581512a), which took back part of that. The earlier CI runs of this work took 34 minutes (ea436bd, with one other simulation beside it) and 28.8 minutes (16ea8d3).

### Runs

| run | what it showed |
|---|---|
| CI, 2026-12-25, commit 2ad22bb, 14.5 min | the drawn core in every converter bench; every binding row met before the model and the control's benches existed |
| CI, 2026-12-26, commit ea436bd, 34 min | the model, its benches and the control's benches; the sndr row missed for mismatch sample 10 |
| CI, 2026-12-26, commit 16ea8d3, 28.8 min | the same figures with ib_pre's stand-in load of one lvt diode |
| CI, 2026-12-26, commit 4fb94e1, 30.2 min | the last run before the clear; sndr missed for sample 10 at tt and ss |
| CI, 2026-12-26, commit 8e831c7, 23.5 min | the figures of this datasheet, with the clear; SIGNOFF PASS for both configurations |
| CI, 2026-12-26, commit 8cc8842, 48.1 min | the same figures on a slower host, SIGNOFF PASS for both configurations; 20,109 core-seconds, over the CI budget (CI time above) |
| `signoff sim adc_dc --corner ss --samples 10`, 2026-12-26, commit 97d5b74 | 4 to 5 LSB errors in 7 of 10 mismatch samples at ss, before the clear (docs/failures.md) |
| `signoff sim adc_dc --corner ss --samples 10 -j 3`, 2026-12-26, commit fc684f5 | with the clear, every code of the ten ss samples within 1 LSB (docs/failures.md) |
| `make sine` at tt, 2026-12-25, commit df0f161, and at ss, 2026-12-26 | the model against the transistors on the sine, before the clear (above) |
| `make sine` at tt and ss, 2026-12-26 at 06:47 UTC, commit f9c2cce | the same with the clear: no code more than 1 LSB apart (above) |
| `make crossings` and `make split`, 2026-12-25, commit 2ad22bb | docs/crossings.md |
| `make crossings` and `make split`, 2026-12-26 at 07:56 and 08:01 UTC, commit 8e831c7 | every row met at the five crossings and with split supplies, with the clear (docs/crossings.md) |
