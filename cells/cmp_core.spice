.subckt cmp_core vdda vssa vddd vssd inp inn ib_pre vlcm az clkc pd pda cmp
* pmos preamplifier, output offset storage, strongarm and sr latch, level shifters
* inp is the (+) input (topn side), inn the (-) input: cmp = 1 when v(inp) > v(inn)
* pd comes from the soc's digital side at vddd; pda is its vdda copy for the preamp and the bias
xpre vdda vssa inp inn ib_pre pda op on cmp_preamp
xoos vdda vssa op on lp ln vlcm aza azab cmp_oos
xlat vdda vssa lp ln clka q qb cmp_latch
xlspd vddd vdda vssd vssa pd pda pdab ls_up
xlsaz vddd vdda vssd vssa az aza azab ls_up
xlsck vddd vdda vssd vssa clkc clka clkab ls_up
xlsq vdda vddd vssa vssd q qb cmp ls_dn

* estimated wire loads; op/on include the mim bottom-plate parasitic the kit model lacks
Cw_inp inp vssa 3f
Cw_inn inn vssa 3f
Cw_op op vssa 8f
Cw_on on vssa 8f
Cw_lp lp vssa 2f
Cw_ln ln vssa 2f
Cw_vlcm vlcm vssa 5f
Cw_ib ib_pre vssa 3f
Cw_aza aza vssa 4f
Cw_azab azab vssa 4f
Cw_clka clka vssa 4f
Cw_pda pda vssa 4f
Cw_q q vssa 1f
Cw_qb qb vssa 1f
Cw_cmp cmp vssd 2f
.ends cmp_core
