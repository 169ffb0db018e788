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

## Control (sar_ctrl)

| what failed | cause | fix |
|---|---|---|
| Yosys found 25 outputs with no driver | the kit's cells were unknown to Yosys, so their pins had no direction | read_liberty -lib before mapping |
| abc chose lpflow isolation cells | they are in the library but belong to multi-domain designs | dont_use on lpflow and probe cells |
| A falling-edge flop with reset value 1 mapped to a rising-edge flop behind a clock inverter | sky130_fd_sc_hd has no falling-edge flop with set | the inverted signal is stored (reset 0, dfrtn) |
| Icarus stopped on a signal used before its declaration | declaration order | declarations first |
| A relative path to the Icarus object failed, and ngspice carried on with every output at 0 | d_cosim resolves sim_args against the run folder, not the source path | the build writes the object's absolute path into an include; a converter bench without done pulses fails |
| The gate-level control took 17.5 minutes for 17.6 us | 1882 kit transistors at a 1 ns step | KLU and a coarser step (2.3 times faster) |

## Converter (eurus_sar, cdac)

| what failed | cause | fix |
|---|---|---|
| The converter deck stopped with an unknown dac_inv | signoff keeps in a cell's netlist only the subcircuits that the cell uses, and the code inverters were used only by the level above | the complement code leaves each bit switch (its db), so no separate inverter cell is needed |
| Code search in the measurement hung | a crossing found exactly at the search start was found again | the next crossing must lie strictly after the last |
| At Vd = -1.08 V the code read 54 for 51 (3 LSB) at tt, while +1.08 V was exact | in the bit-8 trial the n side's msb floated in its dead time between VSSA and VREF while bit 8 already fell to VSSA; with half the array floating, the top plate fell to -0.7 V, smpt conducted and the side gained 6.7 mV of charge | each bit connects to VSSA 1.5 to 4 ns after it lets go of VREF (slow pull-down into a gate capacitor in the VSSA predriver), so a trial only moves the top plate towards VCM first; the code is now 51 |
| The break-before-make logic of every bit made the DAC 1300 transistors, 28 ms a time point | each bit had its own vin interlock and drivers | one vin interlock and one vin gate driver a side (dac_ctl); a bit keeps its VREF/VSSA interlock |
| The first converter run took 5.4 minutes for one conversion, most of it in the 80-cycle wait | the deck's 1 ns print step capped the time step where nothing moves | a coarser print step; edges still set breakpoints |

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

## Measurement tests

| what failed | cause | fix |
|---|---|---|
| The runner printed "passed 17, failed 0" and exited after the first file; the code, raw and settling tests never ran in CI | test_bisect.tcl and test_settle.tcl each sourced the harness again (resetting its counts) and ended with their own exit | every test file is sourced by tests/run.tcl alone and prints nothing of its own; the runner's last line counts all 50 |
| The test inputs (raw files) were committed although a generator writes them | the generators wrote beside themselves in tests/cases | the runner builds them into build/cases first; only the generators are committed |
