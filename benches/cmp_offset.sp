cmp_offset: comparator offset by bisection, after and before auto-zero
.include benches/parts.spice

* frame: az opens at taz, the trials start a cycle later, and the last trial (bit 0) compares in
* the second half of the eleventh cycle after az opens
.param tper = 62.5n
.param taz = 20n
.param vcm_trial = 0.4

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* the real bias, pd through the core's shifter; its netlist is not in the signoff netlist
.include build/cells/sar_bias.spice
Xbias vdda 0 pda ib_pre vlcm sar_bias

* common mode and difference while az is closed, then from the first trial on
Vcm_autozero cm_autozero 0 dc 0.4
Vdiff_autozero diff_autozero 0 dc 0
Vcm_trial cm_trial 0 dc {vcm_trial}
Vdiff_trial diff_trial 0 dc 0
Vtrial trial 0 pulse(0 1 {taz + tper} 200p 200p 1 2)
Bcm cm 0 v = v(cm_autozero) * (1 - v(trial)) + v(cm_trial) * v(trial)
Bdiff vd 0 v = v(diff_autozero) * (1 - v(trial)) + v(diff_trial) * v(trial)
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
xrp inp_src inp bp_rin
xrn inn_src inn bp_rin
Ctopp inp 0 2.7p
Ctopn inn 0 2.7p

* az from the logic at vddd. clkc pulses in the last two trials at the same input: as in a conversion,
* the trial measured starts from the preamplifier that the clear left after a decision, which moves
* the offset by -0.37 to +0.19 mV against the first trial after az (ss, 10 samples)
Vaz az_src 0 pwl(0 {vddd} {taz} {vddd} {taz + 200p} 0)
xraz az_src az bp_rdig
Vclk clk_src 0 pwl(0 0 {taz + 9.5 * tper} 0 {taz + 9.5 * tper + 200p} {vddd}
+ {taz + 10 * tper - 200p} {vddd} {taz + 10 * tper} 0 {taz + 10.5 * tper} 0 {taz + 10.5 * tper + 200p} {vddd}
+ {taz + 11 * tper - 200p} {vddd} {taz + 11 * tper} 0)
xrclk clk_src clkc bp_rdig
Vpd pd_src 0 dc 0
xrpd pd_src pd bp_rdig

xdut vdda 0 vddd 0 inp inn ib_pre vlcm az clkc pd pda cmp cmp_core
Cff cmp 0 3f

.control
set num_threads=1
* the decision rests on microvolts at the latch: tight tolerance, else +-0.5 mV of numerical offset
option reltol=1e-5
save cmp xdut.lp xdut.ln xdut.op xdut.on
.endc
.end
