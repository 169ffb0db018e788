# Design review: findings and the runs that answer them

The plan was reviewed before design work, and a second set of cases came in later. Each row below names the failing case in short, what the design does about it, and the test or run that shows it. Figures are from the schematic at the corner named, made by the run named. A row that says "not built yet" is on signoff/pending.

## Findings on the plan

| # | failing case | severity | fix | test or run |
|---|---|---|---|---|
| 1 | auto-zero after the sample instant stores the input's slew as offset | high | az opens at cycle 3 rise while smpt still holds both top plates at VCM; smpt opens at cycle 3 fall; the bottoms leave VIN at cycle 4 rise (rtl/sar_ctrl.sv) | adc_ramp, a project row at tt: two conversions of a 3.5 V/us ramp through zero, with 3 mismatch samples; az_top_imbalance at every corner; sar_bench checks in every frame that az opens at least a quarter cycle before smpt and smpt while the bottoms are on VIN; `make sine` runs the transistor converter on the near-Nyquist sine against the model: 32 conversions at tt, 20 codes equal and 12 one LSB apart (extracted core, 2026-12-25, commit df0f161) |
| 2 | no headroom for the preamplifier pair at CM 0.2 V, ff, 125 C | high | pfet_01v8_lvt pair in a well tied to VDDA, nfet_01v8_lvt diode loads, cross-coupled sinks beside them | cmp_gain at every corner prints the gain at CM 0.2, 0.4 and 0.6 V, held by the project rows preamp_gain (at least 4) and preamp_gain_spread (at most 10%); cmp_offset at CM 0.2 and 0.6 V at ss and ff |
| 3 | the start-up fights the power-down clamps | high | pd opens the injector through a series device and holds its gate low through the NOR; the sense node is re-armed low, not forced to the running state, because nothing would discharge it after release and the bias would not start again; nothing flows, since the sense device is off in power-down | pd_current at every corner; bias_startup releases pd and times the restart |
| 4 | bias_startup passes when the bias never starts | high | no figure unless the final current lies in 3 to 8 uA and stays flat for 10 us after the ramp; the worse of ramp and pd release is printed | tests/test_settle.tcl (a bias stuck at zero and one still rising give no figure); the planted fault startup_sense_cap_oversized (a slow start, 6 us at tt, which the bench times and the row fails); amended after the first landing: a bias that never settles now prints its whole window as the figure, and the planted fault startup_injector_gate_grounded is caught (case 4 of the review of the whole converter) |
| 5 | in the bit-9 trial a top plate goes below VSSA and smpt leaks | medium | smpt is an nfet_01v8 of L = 0.5, W = 5: about 5 nA at ff, 125 C with the plate at -0.14 V, 0.1 mV a trial | codes at every corner with Vd = +1.08 and -1.08 V (adc_dc); model_dac, one of model_sndr's block benches, measures each top plate's drift at three levels: 2.6 mV/us for the p plate at -0.15 V at ff, 125 C, about 0.07 LSB a trial (signoff sim model_sndr --corner ff, 2026-12-25, commit 8aa39f8), and the model integrates it over the conversion |
| 6 | no level shifting between VDDD and VDDA | medium | ls_up (az, clkc) and ls_dn (cmp), cross-coupled, no static current | `make split` runs pd_current and adc_dc with VDDA and VDDD at opposite ends of their range, outside CI: codes within 1 LSB and 0.80 to 1.49 uA from VDDA in power-down (extracted core, with the clear, 2026-12-26, commit 8e831c7; 0.61 to 1.11 uA before it; docs/crossings.md) |
| 7 | the model has no source for DAC mismatch, sampling distortion or latch noise | medium | model_sndr's own block benches at the corner and mismatch sample of the run: bit weights from carry steps of both DAC sides, tracking time constant against input level through the 1 kOhm source, top-plate leak, offset by the same bisection as cmp_offset, the delay curve from one transient with eight overdrives, and noise from cmp_noise plus the latch's own noise (latch_noise), both estimates from .noise | model_sndr at 10 samples at each corner in CI; model_agree at each corner on the six DC inputs; model_sndr prints every parameter it used in its log |
| 8 | the SNDR budget was worked at 0 dBFS | low | budget at -0.5 dBFS | model_sndr converts the -0.5 dBFS sine at bin 2029 of 4096: over 10 samples the lowest is 60.07 dB at tt, 60.07 dB at ss and 59.15 dB at ff, against 59.7 dB budgeted, with the clear of the preamplifier outputs (CI run of 2026-12-26 at 8e831c7); before the clear, sample 10 at tt and ss printed 0 dB (CI runs at ea436bd, 16ea8d3 and 4fb94e1) |
| 9 | the noise formula counts noise beyond the latch's bandwidth | medium | preamplifier output noise integrated until it converges, referred by the low-frequency gain, doubled for the stored sample, plus 2kT/Cc referred by A times beta | cmp_noise at every corner, labelled an estimate from .noise |
| 10 | CI time did not close | medium | benches sized by core-seconds; bisection in one session; the offset bisection from 4 sigma of the measured offsets with a 50 ns step cap, the model's DAC bench at trtol 20 | the CI run of 2026-12-26 at 8e831c7 took 23.5 minutes and about 10,100 core-seconds on 8 cores; the time of each bench is in the datasheet's verification section; the CI run at 8cc8842 gave the same figures on a slower host in 48.1 minutes and about 20,100 core-seconds, over the 12,000 allowed, with model_agree over 600 s a run (signoff/pending) |
| 11 | two interface signs inverted | high | ib_pre is sunk by sar_bias; the bit is kept when V(topn) > V(topp), topn on the (+) input | codes_tt (adc_dc at tt) |
| 12 | the bias current spread was understated | medium | weak-inversion beta multiplier, I = n UT ln 8 / R | bias_startup prints ib_ua at every corner |

## Cases from the second review

| # | failing case | status | fix | test or run |
|---|---|---|---|---|
| 1 | a slewing input unbalances the top plates when az opens | fixed | smpt is 0.9 kOhm (tau 2.4 ns on 2.7 pF); a 3.5 V/us input leaves the plates 6.0 mV apart at tt and 8.5 mV at ss when az opens (signoff sim adc_ramp, schematic, 2026-12-25), inside the preamplifier's linear range | az_top_imbalance, a project row at every corner (at most 10 mV, from adc_ramp); adc_ramp runs with 3 mismatch samples, so the comparator has a residual offset and the DAC real bit weights (1 LSB at tt and ss); `make sine`, the transistor converter against the model on the near-Nyquist sine (32 conversions at tt, none more than 1 LSB apart, commit df0f161) |
| 2 | offset bisection redraws the mismatch at each step | fixed | every step moves the input source with alter and runs the transient again without reset, in one ngspice session | cmp_offset repeats one input and requires the same margin (the same to the microvolt in all 270 samples of the CI run of 2026-12-25 at 07bd59c); tests/test_bisect.tcl |

## Found in design

| failing case | fix | test or run |
|---|---|---|
| during a trial a bit that leaves VREF for VSSA while another bit floats in its dead time pulls the top plate to -0.7 V; smpt conducts and the side gains charge, 3 LSB at Vd = -1.08 V | every bit connects to VSSA through one fixed delay stage, 3.5 to 5.9 ns after it lets go of VREF, so the top plate only overshoots towards VCM | adc_dc at every corner; dac_vssa_after_vref, a project row at every corner |
| at ss, -40 C the auto-zero switches could not reset the storage nodes after the kick of cycle 14, so the comparator decided with about 13 mV of offset (7 LSB at the six codes) | lvt transmission gates 1/0.15 and 1/0.35, 26 kOhm at ss | adc_dc at every corner (0 LSB at ss, signoff sim adc_dc, schematic, 2026-12-25) |

## Cases from the review of the whole converter

The review read the netlists and the waveforms of one adc_dc sequence at tt, at ss (1.62 V, -40 C) and at ss, 125 C, with every code exact. Findings 13 to 15 of the design review of the architecture are cases 1 to 3 here.

| # | failing case | status | fix | test or run |
|---|---|---|---|---|
| 1 | the MSB bottom plates track too slowly at ss: with vinp at 0.90 V after the p side's MSB sat at VSSA, 1.36 mV is left at the sample instant and the top plates start bit 9 about 0.46 LSB apart | fixed | lvt input gates, with their width scaled with the bit up to the MSB (s = 32, 16 units to one s) and the pmos four times the nmos width | dac_tracking, a project row at every corner (at most 0.59 mV): 0.025, 0.011 and 0.092 mV at tt, ss and ff, 0.026 mV at ss and 125 C, against 1.56 mV at ss before the fix (signoff sim dac_settle, schematic, 2026-12-25); adc_dc at ss and ff, 0 LSB, and adc_ramp at tt, 0 LSB on 3 mismatch samples with the plates 6.0 mV apart when az opens (signoff sim, schematic, 2026-12-25) |
| 2 | the MSB bottom plate floats 13 to 23 ns between VREF and VSSA, so the top plates settle only 4.7 ns before the latch clock at ss and 125 C, and topn undershoots to -0.355 V at ss, -40 C | fixed | the VSSA delay is one fixed minimum stage followed by buffers sized for the bit; the VREF pmos is 3.75 times wider and the VSSA nmos is a minimum device with a res_high_po in series, so no plate falls faster than the plates on VREF recover | dac_settle_margin (at least 10 ns): 19.6, 14.4 and 19.2 ns at tt, ss and ff, 12.3 ns at ss and 125 C (9.9 ns at ss before); dac_top_undershoot (at least -0.2 V): -0.184, -0.194 and -0.158 V, -0.172 V at ss and 125 C (-0.413 V at ss before); dac_break_before_make and dac_vssa_after_vref (each at least 0.5 ns) |
| 3 | PD entered the VDDD control at the VDDA level: with VDDA 1.62 V and VDDD 1.98 V at ff, 125 C the first gate drew 298 nA from VDDD (finding 15) | fixed | PD is a VDDD-level pin into the control; a fourth ls_up in cmp_core makes its VDDA copy (pda) for the preamplifier and the bias | pd_current at every corner prints iddd_ua beside idda_ua; `make split` runs pd_current and adc_dc with VDDD 1.62 V against VDDA 1.98 V and the reverse at ff, 125 C (docs/crossings.md) |
| 4 | the planted slip with the start-up injector's gate grounded left the bias at zero, the bench gave no figure, and signoff counted the run as a crash, not a catch (amended finding 4) | fixed | a bias that never settles reads as its whole 40 us window, and the final bias current is printed against a project row of 3 to 8 uA | tests/test_settle.tcl (a record stuck at zero and one still rising give their window, and the post prints 15 us and 3e-6 uA for a stuck record); the planted slip startup_injector_gate_grounded, now a [[fault]] that signoff counts as caught (40 us, 1.9e-5 uA at tt) |
| 5 | CI took 40 minutes, 71% of it in cmp_offset's 0.2 ns step (finding 10) | fixed | offset bisection at a 5 ns step (reltol 1e-5 kept); KLU in the converter decks; pd_current's window at 0.5 to 1 us, later 0.25 to 0.5 us; the 16-cycle wait of case 6 | 27 samples of cmp_offset (3 at each corner and CM) gave the same vos_az and vos_raw to 0.1 uV at both steps, in 165 core-seconds in place of 960 (signoff sim --samples 3, schematic, 2026-12-25); the CI run of 2026-12-25 at 2ad22bb, with the extracted core, took 14.5 minutes (868 s) and about 6,300 core-seconds on 8 cores, its longest run 387 s (adc_dc); with the model and the control's benches the CI run of 2026-12-26 at 8e831c7 took 23.5 minutes, and the time per bench is in the datasheet's verification section |
| 6 | the 80-cycle start-up wait filled about 71% of every converter run (finding 17) | fixed | WAIT is a parameter of sar_ctrl, 80 in the product; the converter benches' build (scripts/build_logic.tcl) sets 16 cycles, 1 us, three times the slowest bias start-up (0.32 us at ss, bias_startup) | bias_startup's row bounds the start-up that the short wait covers; the control's own bench with the product's 80 cycles is not built yet |

## Findings on the plan for the drawn core

| # | failing case | status | fix | test or run |
|---|---|---|---|---|
| 16 | the converter's cmp_delay deck instantiates sar_bias, which a configuration listing only cmp_core drops | fixed | signoff/cmp_core.toml has its own delay deck (benches/cmp_delay_core.sp) that includes the bias netlist by path | signoff run signoff/cmp_core.toml: SIGNOFF PASS, delay 2.56, 3.88 and 1.85 ns at tt, ss and ff on the extracted core (2026-12-25, commit 5bcb1ea) |
| 17 | the start-up wait dominates every converter bench | fixed | case 6 above | CI's time per bench in the datasheet's verification section; sar_bench builds the control with the product's 80-cycle wait and requires the first frame to start on the 82nd rising edge after each release of RST_N or PD |
| 18 | a model fault on the SNDR row reruns 30 model runs | fixed | the planted slip dac_bit8_bit7_count (bit 8 of the DAC's array given bit 7's 128 units) is aimed at sndr_model_tt, a project row of one model run at tt without mismatch samples; the delay curve is one transient | the fault is caught: 60.37 dB clean, 16.2 dB with the slip (signoff run on a configuration holding model_sndr, that row and the fault, 2026-12-25, commit 3c2e308); caught again in the CI runs of 2026-12-26 at ea436bd and 8e831c7 (faults 4 of 4) |
| 19 | the suggested layout slips are caught nowhere | fixed | the planted slip layout_cc_plates_reversed swaps the storage capacitors' plates in layout/cmp_core.tcl, and signoff/cmp_core.toml's LVS refuses it (fails = "lvs"); cmp_core's netlist lost its ideal wire loads, which LVS refuses | signoff run signoff/cmp_core.toml: the fault is caught (2026-12-25, commit 5bcb1ea; again in the CI run at 2ad22bb, where the channels are tables and the slip also gives the swapped nets the tracks that the build asks for) |

## The control and the model

| failing case | status | fix | test or run |
|---|---|---|---|
| a reset or a power-down in the middle of a conversion (left to the designers by the first review) | fixed | RST_N and PD clear the control asynchronously and are released through two flops; the broken frame gives no DONE, and the next frame starts after the full wait | sar_bench pulses PD and RST_N in the middle of conversions and checks that every output is held in reset, that no code is lost or given out of turn afterwards, and the wait; sar_reset starts every register unknown and finds no unknown output after reset, in the RTL and in its gate-level netlist |
| the model's SNDR read 56.1 to 56.3 dB at tt with mismatch | fixed | bit weights from carry steps of about one LSB near VCM, in place of single-bit steps that swung the top plate by up to 0.55 V, where its parasitic capacitance is not that of a decision | model_sndr at tt: 60.4 dB (signoff sim, 2 samples, 2026-12-25, commit 3c2e308) |
| the model lagged the transistors by about 1 ns on the sine, 2 LSB at its steepest samples (3 of 32 codes in the first `make sine`) | fixed | the model tracks the exact first-order response to the input's ramp between the bench's points, and takes the input at the sample instant itself | `make sine` at tt: no code more than 1 LSB from the transistors' (commit df0f161) |
| the model's delay bench at tt and ss found a comparator (mismatch sample 10) that decides a 10 mV trial wrongly after a -30 mV one; adc_dc at ss with 10 mismatch samples then read 4 to 5 LSB off in 7 of them, while the nominal ss codes are exact | fixed | after three attempts on the preamplifier (docs/failures.md), a clear of its outputs (cmp_clear): two series nmos pairs across op and on, one closed while sm is high and sp low, the other the reverse, both open from the next precharge, so a trial after a small decision starts near op = on; minimum inverters beside the latch buffers drive their gate lines. The offset that cmp_offset and the model take is bisected on a trial that follows a decision at the same input, as every trial but the first is in a conversion | signoff sim adc_dc --corner ss --samples 10 (extracted core, commit fc684f5): every code of every sample within 1 LSB of 972, 51, 788, 419, 604 and 235; in the CI run of 2026-12-26 at 8e831c7 every model_sndr run converts (59.15 to 60.70 dB over 10 samples at each corner), model_agree is within 1 LSB at each corner and the nominal ss codes read 973 and 420, 1 LSB, against the 2 LSB of the codes row; `make sine` at tt and ss (commit f9c2cce): no code more than 1 LSB from the model's, where 5 of 32 were 2 to 5 LSB apart at ss before the clear; the offset after a +-30 mV decision still moves by up to 0.40 mV at ss (docs/failures.md) |
| after a trial that saturates the preamplifier, the next trial's threshold moves by more than 1 LSB at ss; code 767 is missing there | not mended | none yet; cause and measurement in docs/failures.md | no bench reaches it |

## Found while drawing the DAC and bias leaves

| failing case | status | fix | test or run |
|---|---|---|---|
| the leaves of cdac (dac_ctl, dac_sw, dac_top) and sar_bias were typed out as grids of unconnected devices | fixed | drawn wired in xschem with each size reason beside its device; the generator keeps only dac_array, a regular array | netgen against the netlists of commit 2ad22bb: "Circuits match uniquely" with no property errors for dac_ctl, dac_sw, dac_array, dac_top and sar_bias (the bias without its new wire loads); a device-by-device comparison of names, models, properties and nets found no difference; adc_dc at tt, ss and ff gave the same six codes as at 2ad22bb, 0 LSB (signoff sim, extracted core, 2026-12-25, commit 7adb0a8) |
| sar_bias was simulated without estimated wire loads | fixed | ten estimated loads of 2 to 10 fF drawn in the schematic, each with its estimated length | bias_startup at tt, ss and ff: start-up 0.24, 0.33 and 0.20 us, bias current 5.046, 3.400 and 7.595 uA (signoff sim, schematic, 2026-12-25, commit 7adb0a8); both start-up slips still caught |
| bias_startup loaded ib_pre with one lvt diode, where cmp_core sinks it through an svt diode mirrored four times into the preamplifier's tail, so the bias current read 5.05, 3.40 and 7.60 uA | fixed | bias_startup and latch_noise load ib_pre with the svt diode and its x4 output | bias_startup: 4.58, 3.04 and 7.01 uA at tt, ss and ff, start-up 0.24, 0.33 and 0.20 us (signoff sim, schematic, 2026-12-26, commit 4fb94e1), within the 3 to 8 uA row |

## Found while drawing the core

| failing case | status | fix | test or run |
|---|---|---|---|
| the leaves of cmp_core were typed out as grids of unconnected devices | fixed | cmp_preamp, cmp_oos, cmp_latch, ls_up and ls_dn drawn wired in xschem; their device table left the generator | netgen against the generated netlists: "Circuits match uniquely" with no property errors for all five (a changed width or mult in a scratch copy did give property errors); cmp_gain and cmp_delay at tt unchanged (gain 5.0037, 1.6532 ns, schematic, 2026-12-25); adc_dc at tt afterwards gave the same six codes |
| the preamplifier's gain fell to 3.94 at CM 0.2 V at ff, 125 C, VDDA 1.62 V, a crossing of the ranges | fixed | 14 diode and 11 sink units in place of 8 and 6 | make crossings: gain 4.41, change over CM 8.4% there (docs/crossings.md); preamp_gain and preamp_gain_spread at every corner in CI |
| the first drawn core's wiring (8 to 21 fF a net) made the delay 5.84 ns at ss | fixed | the latch's buffers, SR latch and ls_dn twice as wide, and the buffers' pmos 1.68/0.15 since the clear drivers load sm and sp; the StrongARM, its buffers, the SR latch and both of its shifters in two rows about one channel with their tracks written out | signoff run signoff/cmp_core.toml: 2.56, 3.88 and 1.85 ns at tt, ss and ff (extracted); 2.56, 3.90 and 1.82 ns with the clear (commit fc684f5) |
| doubled level shifters leaked 2.03 uA from VDDA in power-down at ff, 125 C | fixed | ls_up back to its first sizes | make split and pd_current: 1.11 uA at ff (extracted core, signoff sim, 2026-12-25) |
| with the drawn core the converter reads 4 LSB off at ss (1 LSB at tt and ff): the preamplifier's output pole is 7.4 ns at ss against 3.7 ns on the schematic | fixed | op and on taken apart in the layout: vssa between their tracks in channel 1, their risers at mirrored rings between strips of vssa or of the tail, the pair's drains in the middle of each cell; op to on 14.7 to 5.6 fF, the pole 6.2 ns at ss (extracted). The latch's tail 4/0.15 and ls_dn's cross-coupled pmos 1.26/0.15 keep the delay row, which the lighter outputs had cost (4.02 ns at ss) | signoff sim adc_dc --corner ss, extracted core: 0 LSB (2026-12-25); the CI run of 2026-12-25 at 2ad22bb: 0 LSB at tt, ss and ff, delay 2.57, 3.92 and 1.83 ns (extracted core) |
