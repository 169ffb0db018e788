# Design failures

Each failure met while designing EURUS-SAR, with its cause and its fix. Figures are from the schematic unless a line says otherwise.

## Bias (sar_bias)

| what failed | cause | fix |
|---|---|---|
| After a 1 us supply ramp at ss the bias stayed near 1.4 nA | the first sense copy charged its 72 fF capacitor too fast, so injection stopped after about 50 ns, before the pair's 1.7 pF of gate load was charged; the loop then grows only over tens of microseconds | sense device L = 4 with a 128 fF capacitor, injector L = 8, pair at L = 0.5 (a quarter of the gate area) |
| bias_startup read the current as still moving at tt | trapezoidal integration made the sunk current ring by 2.5% between the last points | the deck integrates with gear |
| The settling time after the ramp took the power-down edge's kick as the final value | the window ran up to the power-down edge | the window ends 50 ns before pd reaches 5% |
| res_high_po_0p35 was not found | the combined library that the benches load has only the generic res_high_po | generic res_high_po with W = 0.35 |
| bias_startup could not print a start-up time over about 5 us, and the planted slip with the injector's gate grounded was not counted as caught (signoff: "a crash is no catch", CI run of 2026-12-25) | each window was 15 us and the current must then stay flat for 10 us, so any start slower than 5 us gave no figure, which signoff counts as a crash; a bias that never starts also gives none, by design-review finding 4 | 40 us windows after the ramp and after pd's release, so a start of up to 30 us is timed and fails the row; a second planted slip (start-up sense capacitor 60 x 60 um) starts in 6 us at tt and 8.5 us at ss and is timed; the grounded-gate slip stays a listed miss |
| The planted slip with the injector's gate grounded was still a crash, not a catch | meas::settle refused a figure for a bias that never starts, as the first wording of design-review finding 4 asked, and signoff counts a run without a figure as a crash | a record that never settles reads as its whole window (40 us in the bench), and the post prints the lower of the two windows' final currents (ib_final_ua) against a 3 to 8 uA project row; with the slip the bench prints 40 us and 1.9e-5 uA at tt (signoff sim bias_startup in a patched copy, schematic, 2026-12-25) |
| bias_startup and latch_noise loaded ib_pre with one lvt pmos diode, where cmp_core sinks it through an svt diode (xmp3) that mirrors four times into the preamplifier's tail (xmp4); the bias current read 5.05, 3.40 and 7.60 uA at tt, ss and ff | the stand-in was the wrong device and lacked the mirror's gates; its mult=4 also needs m=4, as the combined models scale only mismatch by mult | both decks load ib_pre with the svt diode and its x4 output: 4.58, 3.04 and 7.01 uA (signoff sim bias_startup, schematic, 2026-12-26), still within the 3 to 8 uA row, with little margin at ss |

## Comparator (cmp_core)

| what failed | cause | fix |
|---|---|---|
| Preamplifier gain 0.72 to 2.4, and the pair in triode at ff, CM 0.2 V (Vsd 0.11 V) | pair 10/0.5 in moderate inversion, diode loads 1/1 with a high gm/Id and a high output common mode | pair 40/1.5, long lvt loads (1/2), cross-coupled sinks beside the diodes |
| Sinks biased by a mirror clipped at about 14 mV of input | a sink taking 80% of the current leaves too little in the diode once the input moves | cross-coupled sinks in a 2:3 ratio to the diodes, which clip only past about 25 mV |
| The latch repeated its previous decision with 4.5 mV at its inputs | the NAND SR inputs loaded the two StrongARM outputs unequally, by the stored state | inverter buffers on both outputs, then a NOR SR latch |
| 0.46 mV of offset with mismatch off | reltol = 1e-3 | reltol = 1e-5 in the offset deck, at no extra CPU time |
| cmp_gain printed gains of 0, 1 and 2 and exited 0 | vectors made with let are lost when the next analysis opens a new plot | values cross plots with set |
| Latch offset sigma about 4 mV, at its budget | input pair 4/0.5 and minimum-length cross-coupled devices | input pair 8/0.5, cross-coupled devices at L = 0.3, then 16/0.5 (2.7 mV on 30 seeds of the latch alone at tt) |
| Preamplifier output pole 4.8, 5.8 and 4.1 ns at tt, ss and ff with the real bias, over its 3 ns budget | the gates of the 1/2 loads, about 100 fF an output, dominated the node | loads 0.42/0.5 (a tenth of the area) with sinks in a 6:8 ratio: 2.1, 2.7 and 1.6 ns |
| With shorter loads alone the gain spread over CM reached 18% at ff (gain 3.83 at CM 0.2 V) | the real ff bias (a 30 uA tail) left the pair 0.26 V across drain and source, near triode | load W/L 0.84, whose Vgs is 0.515 V at ff: spread 7.2% |
| cmp_noise failed its own convergence check at ff | a floor from the models' drain and body resistances into capacitive dividers never settles in power | convergence is judged on the rms (under 1% over the last decade, to 100 GHz) |
| The noise estimate rose to 0.41, 0.32 and 0.53 mV (tt, ss, ff), over the plan's 0.35 mV and within the 0.6 mV row | smaller output node capacitance and the short loads' own noise, the price of the faster pole | not mended; kept as the trade for the pole, with 0.07 mV left under the row at ff |
| Codes at ss read 7 LSB off (979 for 972, 47 for 51) while tt and ff were exact (adc_dc, full signoff run of 2026-12-25 11:45) | the comparator decided as if it had 13 mV of offset: at cycle 14 the bottoms return to VIN as az closes, the top plates and preamplifier outputs swing and kick the storage nodes through Cc, and the auto-zero TG (svt 0.42/0.15 at vlcm 0.83 V, mid-rail) is 4.5 MOhm at ss, -40 C, 1.62 V, so lp - ln was still 110 mV when az opened; cmp_offset starts its auto-zero from a balanced operating point and could not see it | lvt TG, nmos 1/0.15 and pmos 1/0.35: 26 kOhm at ss (tau 7 ns against 312.5 ns of az), 2.4 kOhm at tt; adc_dc at every corner holds it |
| The first wired drawing of ls_up gave no netlist (xschem exit status 10) | the complement inverter's gate was joined to x by a label, but the drawn x node had no label of its own, so xschem saw two nets | the x node carries an x label; netgen then matched every drawn cmp_core leaf against its generated netlist, properties included |
| At the crossing ff, 125 C, VDDA 1.62 V the preamplifier gain fell to 3.94 at CM 0.2 V, 15.4% below its value at CM 0.4 V (make crossings, schematic, 2026-12-25) | with VDDA low the pair's well sits closer to its source, so the body effect lifts the source less; at CM 0.2 V the pair had 0.25 V across it against a Vdsat of 0.17 V, and its gds rose from 2.0 to 6.8 uS, which loads an output whose diode conductance is mostly cancelled by the sinks | 14 diode units and 11 sink units of 0.42/0.5 in place of 8 and 6: the wider diodes sit lower, so the pair keeps its headroom, and the ratio 11/14 keeps the gain; 4.41 at CM 0.2 V there (spread 8.4%), 4.74 to 5.39 at the three corners, offset sigma after auto-zero at that crossing and CM 0.2 V 0.74 mV in place of 1.24 mV (10 samples), noise estimate 0.47 mV at ff in place of 0.52 mV; the output pole is 3.7 ns at ss, over the plan's 3 ns, and cmp_delay improved (2.34 ns at ss) |
| With its level shifters doubled for the drawn core's wiring, the macro drew 2.03 uA from VDDA in power-down at ff, 125 C with VDDA 1.98 V (make split, schematic, commit 40b4a87) | the off pmos of each shifter's output and complement inverters leaked about 0.3 uA at 1.98 V and 125 C, and three shifters sit on VDDA | ls_up back to its first sizes; the latch's buffers and SR latch stay doubled on VDDA (1.11 uA in power-down at ff in all) and ls_dn on VDDD |

## Comparator layout (layout/cmp_core.tcl)

Figures in this table are from the extracted core (`signoff run signoff/cmp_core.toml`, 2026-12-25) unless a line says otherwise.

| what failed | cause | fix |
|---|---|---|
| The second batch run of the script doubled every device, and a generated cell could not be placed at all | Magic's `load` read the cmp_core.mag of the previous run, and it refuses a generated cell on an exact copy of itself at the origin | the script deletes its own outputs first, and each device is generated at its own place before it is moved into its row |
| LVS merged the three up-shifters into one | their net names were written in braces, so the shifter prefix was never substituted | the nets are built with list |
| LVS shorted vssd to az, clkc and cmp | the places offered to a net rising through a row included points inside cells, so a riser ran over a device's own stubs | a riser crosses a row only on a shared guard ring, in a gap or beyond the row's ends |
| DRC: licon and mcon spacing between neighbouring cells | abutted guard rings of cells of unequal height carry contact rows that do not line up | 0.5 um between cells of unequal height, and ring vias over 60% of the bottom edge |
| DRC: n-well spacing inside the pmos rows | the gaps between cells of one well left slivers between their wells | one n-well is painted over each group of cells on the same supply |
| DRC: capm.2b and capm.11 around the storage capacitors | met3 of the terminal stacks and of the channel tracks lay within 1.2 um of a bottom plate and 1.34 um of capm | 3.4 um between capacitors, terminal stacks midway between a capacitor and its dummy, and a margin around the capacitor row |
| The latch gave the same decision for +1 mV and -1 mV at tt, and followed the input only at 10 mV | the latch clock's riser ran beside ln's riser (1.68 fF to ln, 0.12 fF to lp), so each clock edge kicked one input; with every coupling capacitor moved to ground the same netlist decided at 1 mV | the two halves mirrored about one axis (auto-zero switches, buffers, risers of each pair), the pairs on adjacent tracks with empty tracks beside them, the clock risen on the axis; it then decides at 1 mV at every corner |
| Delay 4.15, 6.49 and 2.83 ns at tt, ss and ff against the 4 ns row | the channel wiring put 10 to 18 fF on each net of the latch, SR latch and level shifters (clka 26 fF), where the schematic was sized with 1 to 4 fF; with the wiring capacitance removed the extracted core gives 1.48 ns at tt | tracks alternate between met1 and met3 at half the pitch, so the channels and their stubs are about half as tall: 3.78, 5.84 and 2.61 ns, still missed at ss and listed on signoff/pending. Buffers beside the SR latch (3.5 ns at tt) and an SR latch split about the axis each cost the 1 mV decision, at ff or at every corner, through uneven coupling from sm and sp into ym and yp, so neither was kept |
| LVS shorted op to on once the tracks alternated | two vias of one net within 0.8 um were joined by a met2 strip, which now reached the via pad of a neighbouring net's track 0.35 um away | cuts are joined only within 0.45 um; pads further apart are joined on the track's own layer only |
| DRC: met2 spacing between via pads on neighbouring tracks | two nets that meet at one x from opposite sides could land on tracks 0.35 um apart | such a pair is moved two tracks apart |
| With the new sizes (14 and 11 load fingers, latch buffers, SR latch and level shifters twice as wide) the first pass's wiring gave 4.43 ns at ss (ngspice by hand on the extracted netlist, kit ss corner, 1.62 V, -40 C) | the latch path was still spread over four rows and their channels | the latch region was redrawn in two rows of its own, each of its nets on a track written in the script (below) |
| The router stopped with no place for lp to rise through p3 | once the latch left the router's rows, p3 held only the two shifters right of the axis, and the places beyond a row's ends were counted from its own ends, so none had a mirror image | a grid about the axis is offered outside each row |
| DRC: 587 errors, the latch cells overlapping the rows below | the latch rows were placed from y, which the stub loop had reused by then | they are placed from the top of the channels, saved as rowy(top) |
| The clock shifter's x and xb each had to lie above the other in the latch channel | its pmos columns sat 2.6 um right of its nmos columns, so ck_x from below met ck_xb from above at one x and ck_xb from below met ck_x from above at another | the pmos columns sit exactly over the nmos ones, so each drain pair shares one vertical |
| DRC: met1 and met2 spacing between lp, tl and dm over the input pair | the pair's gate pad lies 0.4 um from the strips beside it, and the three nets landed on adjacent tracks | pins closer than 0.42 um reach tracks two apart, and the script reports any pair that does not |
| DRC: met3 spacing between two landings of yp 0.5 um apart | the via pads stood 0.015 um above and below the met3 track | met3 tracks are as tall as the pads, and pads of one net closer than 0.8 um are filled between |
| LVS: the port clkc had no label on a drawn shape | clkc's track moved from met1 to met3 and its label stayed on met1 | the label takes the track's layer |
| At ff the extracted core gives one decision for +0.5 mV and -0.5 mV, where the schematic and the first pass's wiring at the new sizes follow the input (delay deck with ±0.5 mV, ngspice by hand) | the auto-zero controls reach lp and ln unequally: az, aza and azab couple 0.37, 0.29 and 0.38 fF into ln but 0, 0.63 and 0.58 fF into lp, and with those couplings moved to ground the same netlist follows ±0.5 mV at ff | not fixed in this pass. The power-down and auto-zero shifters moved back left of the axis gave one decision at ±0.5 mV at tt as well, so that was not kept. The row at 1 mV is met at every corner |
| Delay 3.72 ns at ss by hand with ym, clka and yp on adjacent tracks, 3.60 ns with them two tracks apart (same runs as above) | ym and yp coupled 2.7 fF through their tracks, the buffers' sm and sp tracks lay beside them, and qb beside clka | ym, clka and yp on met1 two tracks apart, sm and sp on the lowest free track, q and qb on separate layers: 2.47, 3.70 and 1.80 ns at tt, ss and ff on the extracted core, which meets the row |
| op and on coupled 14.7 fF, which cost the codes at ss (converter table) | taken apart by Magic's extraction of variants (own runs of the extraction, with op and on cut at their risers and labelled a channel at a time): their two met3 tracks 0.7 um apart along the 60 um of the loads in channel 1 gave 5.6 fF; on rose through the pair between two strips of op, and op beside a strip of on; the pair's outer strips of op and on faced each other across a ring (1.4 fF); the two one-finger sinks beside the axis put a drain of op beside a drain of on | in channel 1 on lies lowest, vssa two tracks up and op two above it, with the tail and ib_pre above both, whose stubs come down beside those of op; op and on rise through the loads and the pair at mirrored rings between vssa or tail strips; the pair's cells carry the tail on their outer strips and the drain in the middle (as the schematic's junction areas count it: one drain strip a cell), and the one-finger sinks turn their drains outward. op to on 5.6 fF and the output pole 6.2 ns at ss (7.4 before); with the old strips and the new tracks the coupling was 7.1 fF, the pole 6.85 ns and the codes at ss still 4 LSB off |
| With op and on apart the delay at ss read 4.02 ns against the 4 ns row (signoff run signoff/cmp_core.toml, 2026-12-25) | the preamplifier's outputs now carry less capacitance, so the latch's kickback through the storage capacitors moves lp and ln more: 1 ns into the decision 2.5 mV of the 5.1 mV at the latch's input were left, against 3.1 mV before (delay deck at ss by hand, own extraction with the latch nets labelled) | StrongARM tail 4/0.15 in place of 3/0.15 and the output shifter's cross-coupled pmos 1.26/0.15 in place of 0.84/0.15, each worth about 0.06 ns on the same netlist: 2.57, 3.92 and 1.83 ns at tt, ss and ff |
| The script chose the tracks and riser places of the lower rows itself, by a left-edge channel assignment and a search over places | it was written before the project drew each wire explicitly | the tracks of every channel and every riser place are tables in the script, first printed from the old assignment and then edited by hand for op and on; the script checks the tables' rules (nets on one track 1 um apart, a stub from below under any stub from above at its x, no landings on neighbouring tracks) and stops on a break, as it does for the latch rows |

## Control (sar_ctrl)

| what failed | cause | fix |
|---|---|---|
| Yosys found 25 outputs with no driver | the kit's cells were unknown to Yosys, so their pins had no direction | read_liberty -lib before mapping |
| abc chose lpflow isolation cells | they are in the library but belong to multi-domain designs | dont_use on lpflow and probe cells |
| A falling-edge flop with reset value 1 mapped to a rising-edge flop behind a clock inverter | sky130_fd_sc_hd has no falling-edge flop with set | the inverted signal is stored (reset 0, dfrtn) |
| Icarus stopped on a signal used before its declaration | declaration order | declarations first |
| A relative path to the Icarus object failed, and ngspice carried on with every output at 0 | d_cosim resolves sim_args against the run folder, not the source path | the build writes the object's absolute path into an include; a converter bench without done pulses fails |
| The gate-level control took 17.5 minutes for 17.6 us | 1882 kit transistors at a 1 ns step | KLU and a coarser step (2.3 times faster) |
| The flow's timing report crashed OpenROAD (segmentation fault in sta::max_fanout_violation_count) on the routed block | a fault in the installed OpenROAD, met whenever the fanout check ran | sar_flow.tcl reports slack and electrical violations (slew, capacitance) at the slow and fast corners and leaves the fanout count out |

## Converter (eurus_sar, cdac)

| what failed | cause | fix |
|---|---|---|
| The converter deck stopped with an unknown dac_inv | signoff keeps in a cell's netlist only the subcircuits that the cell uses, and the code inverters were used only by the level above | the complement code leaves each bit switch (its db), so no separate inverter cell is needed |
| Code search in the measurement hung | a crossing found exactly at the search start was found again | the next crossing must lie strictly after the last |
| At Vd = -1.08 V the code read 54 for 51 (3 LSB) at tt, while +1.08 V was exact | in the bit-8 trial the n side's msb floated in its dead time between VSSA and VREF while bit 8 already fell to VSSA; with half the array floating, the top plate fell to -0.7 V, smpt conducted and the side gained 6.7 mV of charge | each bit connects to VSSA 1.5 to 4 ns after it lets go of VREF (slow pull-down into a gate capacitor in the VSSA predriver), so a trial only moves the top plate towards VCM first; the code is now 51 |
| The break-before-make logic of every bit made the DAC 1300 transistors, 28 ms a time point | each bit had its own vin interlock and drivers | one vin interlock and one vin gate driver a side (dac_ctl); a bit keeps its VREF/VSSA interlock |
| The first converter run took 5.4 minutes for one conversion, most of it in the 80-cycle wait | the deck's 1 ns print step capped the time step where nothing moves | a coarser print step; edges still set breakpoints |
| Every converter run spent most of its time in the control's 80-cycle start-up wait: power.sp simulated 7.3 us to measure 2 us, and one frame alone would have taken about 830 s | the wait was a fixed constant of the control | the wait is a parameter (80 in the product); the benches' build uses 16 cycles (1 us), still three times the slowest bias start-up (0.32 us at ss); adc_dc now simulates 7.3 us in place of 11.3 us, power 3.3 us in place of 7.3 us |
| With the wait cut, adc_dc still took 437 s at tt and power more than 15 minutes, over the 600 s a run may take | the conversions, not the wait, are what the transient pays for; each of the six conversions costs about 70 s on the default Sparse solver, and the gate-level control about as much again | KLU in the converter decks, and reltol 1e-3 in place of the global 1e-4 in adc_dc, adc_ramp and power, which halved the time steps and moved the top-plate difference at every trial of two conversions at tt by at most 5 uV (ngspice by hand, 2026-12-25); adc_dc 302 to 311 s and power 253 s in the CI run at f3ab35f, with the extracted core; the comparator's offset bisection at a 5 ns step in place of 0.2 ns gave the same vos_az and vos_raw to 0.1 uV on 27 of 27 samples (3 at each corner and CM, signoff sim cmp_offset --samples 3 on both, schematic, 2026-12-25) in 165 core-seconds in place of 960 |
| The same pd_current run read its window from 5 to 8 us | the window had been placed after the 80-cycle wait, which power-down never uses | a window from 0.5 to 1 us, which gave the same current (0.89236 nA at tt, 0.51492 uA at ff) when both were measured at f9b17f8 |
| With the drawn core the six codes read 1 LSB off at tt and ff and 4 LSB off at ss (415 and 608 for 419 and 604), against 0 LSB on the schematic (signoff sim adc_dc, extracted core, 2026-12-25) | the drawn wiring put 23 fF to vssa and 14.8 fF between op and on onto the preamplifier's outputs, so the output pole was 7.4 ns at ss in place of 3.7 ns, and about 12% of the previous trial's step was still on the output when the latch fired: bit 5 was decided against 9 mV | attempt 1: 6 or 8 tail units settle it but put the pair into triode at CM 0.2 V, ff, 125 C, so it was not kept. With only the op to on coupling taken out of the extracted netlist the codes at ss were exact (ngspice by hand on the CI run's deck). Attempt 2, the layout (see the layout table): op and on apart in the channels, their risers between strips of their own half or of the tail, and the pair's drains in the middle of each cell; op to on 5.6 fF, to vssa 27 and 28 fF, the pole 6.2 ns at ss (signoff sim cmp_gain, extracted), and the six codes exact at ss (signoff sim adc_dc --corner ss, extracted core, 2026-12-25) |

## DAC (cdac)

Figures are from dac_settle on the schematic (signoff sim, 2026-12-25) unless a line names another bench.

| what failed | cause | fix |
|---|---|---|
| At ss (1.62 V, -40 C) the MSB bottom plate was 1.49 mV from the source at the sample instant, and bits 9 to 4 up to 1.56 mV (review of the whole converter, case 1) | the svt input gate passes 0.85 to 0.95 V only through two channels near threshold, about 970 kOhm for s = 1 at 0.85 V, so 30 kOhm on the MSB | lvt input gates, nmos 0.84/0.15 and pmos 3.36/0.35, at most 11.8 kOhm for s = 1 at ss, -40 C (19.5 kOhm with a pmos of 1.68): 0.011 mV at ss, 0.025 mV at tt and 0.092 mV at ff |
| The MSB reached VSSA 15.6 ns after its code edge at ss and 13.6 ns at tt, and the top plate settled only 9.9 ns before the latch clock at ss (case 2) | the slow pull-down that made the VSSA delay also drove the bit's last driver, whose gates grow with the bit | one fixed delay stage (l = 4 into a 35 fF gate capacitor), then three buffers tapered to the bit: VSSA connects 4.1 to 6.9 ns after the code edge over the corners, and the margin is 14.4 ns at ss |
| The top plate fell to -0.41 V at ss in the bit 9 trial of an n side at full scale, 0.25 V below its settled value | the svt VREF pmos has only 1.2 V of gate drive, 9.2 kOhm for s = 1 at ss, -40 C, against 1.0 kOhm for the VSSA nmos, so the bits held at VREF were pulled down through the top plate while the MSB fell | VREF pmos 6.3/0.15 (2.5 kOhm for s = 1) and a slow VSSA path |
| With the VSSA nmos slowed by its length (0.42/2) the top plate still fell to -0.27 V at ss, now in the bit 8 trial | the long channel's charge (about 200 fC on the MSB) landed on the floating MSB plate when it let go of VSSA and took it to -0.14 V | a minimum nmos with a res_high_po of 26 kOhm (s = 1) in series, which slows the fall without channel charge: -0.194 V at ss, -0.184 V at tt, -0.158 V at ff |
| A slow fall of the VSSA gate (driver nmos of l = 2) left -0.26 V | the gate still fell in 0.9 ns, faster than the 1.2 ns that the switch needs to drain its own channel | dropped for the series resistor |
| The dead time between a bit's VSSA and VREF switches fell to 0.35 ns at tt and 0.44 ns at ff, under the 0.5 ns budget | the VREF side now turns on through fast sized buffers, and fgnd came back through two minimum inverters | fgnd through inverters of l = 2 and l = 1: 2.1 ns at tt, 3.2 ns at ss and 1.5 ns at ff |
| dac_settle took 137 s at ss, over its 120 s aim | the DAC grew to about 500 devices a side, and other runs shared the machine | the deck uses the KLU solver; a run at ss takes 80 s on a quiet machine and up to 140 s beside three other simulations |
| signoff left the tracking row unmeasured ("seems not to be printed in mV") | the figure, 0.0118 mV, lies far below its 0.59 mV bar, which signoff reads as a missing unit prefix | the bench lists track_err_mv in as_printed |

## Model (model/eurus_sar_model.sv, model_sndr, model_agree)

Figures are from the model's benches on the extracted core (signoff sim, 2026-12-25) unless a line names another run.

| what failed | cause | fix |
|---|---|---|
| With the model and the control's benches CI took 34 minutes at ea436bd (one other simulation beside it) 28.8 minutes at 16ea8d3 and 30.2 minutes at 4fb94e1 on a quiet machine, over the 25 minutes it aims at | the model's 31 runs each simulate the whole DAC for 2 us (about 100 s), model_agree runs the whole converter at each corner, and the 270 offset bisections ran a third slower than in the run of 2ad22bb on the same deck | the DAC bench at a 2 ns step (the same bit weights to 0.02%, 7% faster) did not close it; then the offset bisection from 4 sigma of the measured offsets (3.2 mV) with a 50 ns step cap and one repeat trial, the DAC bench at trtol 20 with a 10 ns cap, and pd_current over 0.25 to 0.5 us: 23.5 minutes and about 10,100 core-seconds in the CI run of 2026-12-26 at 8e831c7, with the clear's slower bisections in it |
| The model's SNDR was 56.1 to 56.3 dB at tt with mismatch | the bit weights came from single-bit steps that swing the top plate by up to 0.55 V, where its parasitic capacitance differs, so the MSB read 0.6% short | weights from carry steps (512 + 2^k - 1 to 512 + 2^k), each about one LSB near VCM, as in a decision: 60.4 dB |
| Bit 0's step was off by up to 7% on one side | a line was fitted 40 ns after the 0 to 512 step, while the reference pin was still recovering | code 512 is held 200 ns first, and each level is read 39 ns after its edge |
| The delay bench gave no value in 7 of 10 samples | the SR latch started high, so the first trial did not move cmp | a leading trial sets cmp low |
| The leak at mid code read -1.2 mV/us at tt | its window began while the plate was still settling | the windows start 50 to 90 ns after each code change |
| model_agree stopped at its first input | the bench's pwl reader compared seconds with nanoseconds | one unit in model_bench.sv |
| The code reader accepted a record cut in the middle of a line | no check on the last line | a record must end in a newline (tests/test_sndr.tcl) |
| In the first `make sine`, 3 of 32 codes were 2 LSB from the transistors' | the model held its input between the bench's 2 ns points, about 1 ns of lag at the sine's steepest samples | the exact first-order response to a ramp between points, with the input taken at the sample instant |
| A one-unit slip in bit 8 (255 units) moved the model's SNDR at tt only to 56.4 dB | the slip is worth 0.5 LSB of DNL | the planted slip gives bit 8 bit 7's count, which the row catches by far (16.2 dB) |
| reltol 1e-3 in model_dac, tried for time, moved the bit weights by up to 0.5% | the weights are differences of top-plate levels a millivolt apart | reltol stays at the configuration's 1e-4 |
| trtol 20 in adc_dc, tried for CI time, saved nothing: 415 s against 423 s at ss (ngspice by hand, 2026-12-26) | the converter's time steps are set by its clock edges and the DAC's settling, not by the truncation-error estimate | not kept |
| dac_settle with trtol 20 and a 10 ns step cap, tried for CI time, took 424 s against 248 s at ss (ngspice by hand, 2026-12-26) | not found: the runs' step counts were not compared | not kept |
| Hand runs of the benches took 30 s (the DAC) to 188 s (pd_current's gate-level control) more than in signoff, and gave slightly different figures | signoff runs ngspice with its own .spiceinit (ngbehavior=hsa, no model check), which a hand run lacks | hand runs set SPICE_USERINIT_DIR to a folder with that .spiceinit |

## Comparator memory with mismatch

| what failed | cause | fix |
|---|---|---|
| In the model's delay bench at tt and at ss the comparator of mismatch sample 10 decided a 10 mV trial after a -30 mV one wrongly, and the run gave no figure | that sample's preamplifier has a gain near balance of 12 to 13 at tt and 16 to 20 at ss, against 5.3 to 5.5 for the other samples (the cross-coupled sinks' current against the diodes' moved by mismatch, a ratio nearer 1), so its output pole is about three times slower and the last trial and the latch's kick are still on lp - ln at the decision (0.17 of the last trial's step, fitted from lp - ln before each decision) | mended by the clear of the preamplifier outputs (attempt 4 below), with the offset taken on a trial that follows a decision (below): every sample at every corner converts, 59.15 to 60.70 dB over the ten samples of each corner (signoff sim model_sndr, extracted core, on the files of commit f9c2cce before it was committed); a comparator that misses or inverts a decision in the delay bench still prints 0 dB, which fails the sndr row |
| With mismatch at ss, adc_dc gave 415, 608, 783 and 240 for 419, 604, 788 and 235 in 7 of 10 samples, 4 to 5 LSB off, while the nominal ss codes are exact (signoff sim adc_dc --corner ss --samples 10, extracted core, 2026-12-26, commit 97d5b74) | the same memory: at 604 the bit-5 trial sees -4 LSB after +28 LSB and decides high | mended by the clear: every code of the ten samples lies within 1 LSB of 972, 51, 788, 419, 604 and 235 (`signoff sim signoff/eurus_sar.toml adc_dc --corner ss --samples 10 -j 3`, extracted core, commit fc684f5, 25 minutes); the model still has no term for the memory that is left (a fitted memory and kick, tried, were not stable between fit windows: -32% to +36%) |
| Attempt 1: the preamplifier's tail doubled (eight fingers of 4/1) | settles twice as fast, and sample 10 decided every trial of the delay bench right | the gain at ff, 125 C, 1.62 V, CM 0.2 V fell from 4.40 to 3.77 and its spread over CM rose to 16% (rows at least 4 and at most 10%): the loads and the pair lose headroom |
| Attempt 2: the tail doubled and the loads twice as wide (0.84/0.5) | lower load Vgs for the headroom | gain 3.52 at ff, 1.62 V, CM 0.2 V, and sample 10 still wrong at 10 mV |
| Attempt 3: loads of four times the area (0.84/1, same W/L) | mismatch of the sink-to-diode ratio halves: sample 10's gain 17 to 8.3, nominal unchanged (5.40) | their gate capacitance slows the output, and sample 10 decided the -30 mV trial wrongly |
| Attempt 4, the clear, first as two series nmos pairs across op and on gated straight by (sm, yp) and (sp, ym), with those four lines taken about 80 um down the core to the loads row | a pair closes only once the latch has decided and opens when the latch precharges, so the preamplifier starts each trial near op = on; but 5 fF more on ym and yp moved the delay at ss from 3.94 to 4.23 ns, and 5 fF on sm and sp to 4.06 ns, against the 4 ns row (extracted netlist of commit 581512a with the switches and the loads added, cmp_delay at ss by hand) | the lines are driven by minimum inverters beside the latch buffers (xschem/cmp_clear.sch): ymc = not sm and smc = not ymc, ypc = not sp and spc = not ypc; one pair is gated by smc and ypc, the other by spc and ymc, so sm and sp carry one inverter each and ym and yp nothing |
| The first drawing of the clear failed DRC (nwell.2a, hvi.5, met3 minimum area) and the delay row, 4.03 ns at ss (`signoff run signoff/cmp_core.toml`) | the vdda drivers stood 1 um from the down-shifter's vddd wells; the lines landed on met3 pads in every channel they crossed; the drivers and their columns added 2.5 fF to sm and sp (1.27 fF of it to ymc, which switches against sm), and they moved the clock shifter and the down-shifter out by 3.8 and 4.9 um, which added 1.3 fF to clka and 0.7 fF to q and qb | 2.1 um to the down-shifter; the lines drop on met2 in one piece from channel 7 to channel 1, outside every row; the buffers' pmos 1.68/0.15, since sm and sp rise through it at ss (0.84 and 1.26 gave 4.03 and 3.95 ns on the same netlist by hand, and a wider buffer nmos made it slower). Delay 2.56, 3.90 and 1.82 ns at tt, ss and ff against 2.57, 3.92 and 1.83 ns before the clear (`signoff run signoff/cmp_core.toml`, SIGNOFF PASS, commit fc684f5) |
| With 0.42/0.15 switches the clear left 33 to 70 mV on op - on at ss, and one mismatch sample kept 0.81 and 1.09 mV of memory after a +30 and a -30 mV decision (all ten samples of adc_dc at ss still within 1 LSB, commit 8fc5172) | the pair's on-resistance is not small against the preamplifier's output resistance, which the cross-coupled sinks raise | switches 1/0.15: 7 to 20 mV left, and that sample's memory 0.55 and 0.43 mV on the same netlist (2/0.15 gave 0.54 and 0.39 mV, so 1 um was kept) |
| With the clear the preamplifier's output pole is 6.80 ns at ss and 4.25 ns at ff, against 6.21 and 3.88 ns before (`signoff sim signoff/eurus_sar.toml cmp_gain --corner ss,ff`, extracted core, commits fc684f5 and 581512a) | op and on run out to both ends of the loads row and carry the switches: 58.3 and 55.5 fF of wiring in place of 53.2 and 51.0 fF | not mended: each trial now starts near op = on, so the slower pole costs less than the memory it replaced; the gain is unchanged (5.38 to 5.62 at ss, 4.74 to 4.93 at ff) |
| With the clear the macro draws 1.49 uA from VDDA in power-down at ff, 125 C, against 1.11 uA before (`signoff sim signoff/eurus_sar.toml pd_current --corner ff,tt,ss`, commits fc684f5 and 581512a) | the four driver inverters each leave one device off across the supply, and the latch buffers' pmos are twice as wide | not mended: the row (2 uA) is met, the plan's 0.5 uA was already exceeded; a longer channel in the second inverter of each chain, whose gate is not on sm or sp, is where leakage can still be taken off |
| With the clear, model_sndr at ss gave 0 dB for samples 1 and 8: no decision within half a cycle at 0.2 mV after the +0.3 mV trial (the other eight 60.07 to 60.46 dB, `signoff sim signoff/eurus_sar.toml model_sndr --corner ss --samples 10 -j 3`, commit fc684f5) | every trial after the first follows a clear, which leaves op - on near zero (-4 to -6 mV in sample 1), while the balance that the output offset storage holds lies 65 mV away in that sample, and its preamplifier settles far slower than a trial (its output moved 1.2 mV in 31 ns for a 0.4 mV step of the input, where the nominal gain of 5.5 would give 2.2 mV). Every later trial therefore sees an offset 0.21 to 0.23 mV below the first trial's, after a +2 or a -2 mV decision alike, and model_delay takes the first trial's offset for all of them. Beyond that shift the memory is 0.01 mV between +-2 mV decisions and 0.40 mV between +-30 mV ones (8.7 mV without the clear, the switches' gates grounded in the same netlist). The comparator that failed before the clear (sample 10 of commit 581512a, the clear added after its drawn devices so that their draws stay) moved by more than 25 mV after +30 mV and moves by 2.3 mV with it | benches/cmp_offset.sp clocks the last two trials at the same input, so the offset that cmp_offset prints and the model takes is that of a trial that follows a decision. Over the ten ss samples at CM 0.4 V it moved by -0.37 to +0.19 mV against the first trial's, and a decision at +5 or -5 mV in place of the same input moved it by at most 0.06 mV more (signoff sim cmp_offset --corner ss --samples 10 on each deck). model_sndr then gave 60.07 to 60.70 dB at tt, 60.07 to 60.43 dB at ss and 59.15 to 59.93 dB at ff over the ten samples (`signoff sim signoff/eurus_sar.toml model_sndr --corner C -j 6`, extracted core, on the files of commit f9c2cce before it was committed). Wider switches (2 and 4 um), one switch released alike for both decisions, the lines' coupling to op, on, lp and ln taken out, or the buffers' pmos at 0.84, each tried first, changed nothing |
| With the clear the nominal ss codes read 973 and 420 for 972 and 419, where they were exact before (the ten samples read 972 or 973 and 419 or 420 there) | the comparator's offset after auto-zero is -0.48 mV at nominal ss and CM 0.4 V (-0.44 mV before the clear), and these two conversions end 0.47 and 0.37 mV below the next threshold, so they sit at its edge; why they were exact before the clear is not settled | not mended; the codes row (2 LSB) is met, and the offset is within its own row |
| With the clear, one of the 30 cmp_offset samples at ss (sample 30) reads +2.7 to +2.9 mV after auto-zero, where the first trial after auto-zero reads -0.12 to -0.27 mV for it; the other 29 move by -0.41 to +0.35 mV between the two (CI run of 2026-12-26 at 8e831c7, and `signoff sim signoff/eurus_sar.toml cmp_offset --corner ss --samples 30` on the deck without the earlier clkc pulse) | its preamplifier's gain near balance is 25.7 (5.4 nominal). The mechanism measured in the model's ss sample 1 above would give this: the clear takes op - on to near zero while the balance that the offset storage holds lies far from it, and a preamplifier of that gain settles too slowly to return within a trial; the waveforms of sample 30 were not examined | not mended: the offset_az row is met (0.81 mV sigma at ss), but that comparator's MSB trial decides about 1.3 LSB away from its later ones, a mid-scale error that the model does not show, since it takes one offset for every trial; a clear that returns the outputs to their auto-zero state, not to each other, is where to start |
| At ss a trial that follows one which saturated the preamplifier decides at a threshold more than 1 LSB away: after an MSB trial on +0.6 V the bit-8 trial at code 768 changes over at Vd = 595.84 mV, against 599.51 mV after a trial on the same input, so every input in code 767 and the top of 766 reads 768; code 767 is missing and the error reaches 2 LSB (ngspice by hand at ss without mismatch, a measurement filed on 2026-12-26 with the review of the converter at commit 0a6ac33 and not rerun since: the whole analog macro, both cdac, sar_bias and the extracted cmp_core, its control pins driven through sky130_fd_sc_hd__buf_2 cells, the inputs through 1 kOhm, VREF from 10 Ohm with 1 nF and VCM from 100 Ohm with 100 pF) | the clear opens on the clock edge that moves the DAC, and the top plates reach half their step 4.9 ns (MSB kept, bit 8 set) and 6.2 ns (MSB dropped, bit 8 set) after clkc falls at the core's pin; until then the preamplifier amplifies the previous trial's whole input again. On the comparator alone with the DAC's measured steps (the same filed measurement) the threshold moved by -4.1 and +4.4 mV after +-0.55 V trials at nominal ss, and the thresholds after the two trials lay up to 13.8 mV apart over 10 mismatch samples; it did not move when the input stepped at the clock edge. No bench of the project reaches the case: cmp_offset bisects on a trial that follows one at the same input, the six DC inputs of adc_dc avoid the trials that follow a saturated one, and the model has no term for it, so its SNDR at ss is higher than the converter's | not mended: no circuit was changed for it; the datasheet's model section says what it does to the codes. A clear released after the DAC has moved, or one that returns the outputs to their auto-zero state, is where to start |

The first three attempts were made on the extracted netlist of commit 97d5b74 with the preamplifier's devices edited, at ss with the mismatch of sample 10 (a DC sweep for the gain and the model's delay transient), 2026-12-26. The clear leaves the preamplifier's devices as they were. The memory that is left was measured with the offset bisection of benches/offset.tcl on a copy of benches/cmp_offset.sp with one more clkc pulse a cycle before the last, the input held at +30 or -30 mV until then (ngspice by hand at ss, CM 0.4 V, extracted core of commit fc684f5); the offset moved by -0.08 and +0.16 mV at nominal ss and by up to 0.40 mV in samples 1, 9 and 10:

| ss, CM 0.4 V | first trial (mV) | after +30 mV (mV) | after -30 mV (mV) |
|---|---|---|---|
| nominal | -0.48 | -0.56 | -0.32 |
| sample 1 | -0.52 | -0.92 | -0.52 |
| sample 9 | -0.28 | -0.26 | -0.13 |
| sample 10 | -0.17 | -0.29 | +0.16 |

A seed draws anew for each extracted netlist: sample 9's first-trial offset moved from +0.07 to -0.28 mV between two drawings that differ only in the switches' width, while the nominal offset stayed at -0.48 mV. A sample number therefore names another comparator after each change of the layout, and the fix is judged on the ten samples together.

## Measurement tests

| what failed | cause | fix |
|---|---|---|
| The runner printed "passed 17, failed 0" and exited after the first file; the code, raw and settling tests never ran in CI | test_bisect.tcl and test_settle.tcl each sourced the harness again (resetting its counts) and ended with their own exit | every test file is sourced by tests/run.tcl alone and prints nothing of its own; the runner's last line counts all 50 |
| The test inputs (raw files) were committed although a generator writes them | the generators wrote beside themselves in tests/cases | the runner builds them into build/cases first; only the generators are committed |
