.subckt cmp_core vdda vssa vddd vssd inp inn ib_pre vlcm az clkc pd pda cmp
* pmos preamplifier, output offset storage, strongarm and sr latch, clear of the preamplifier outputs, level shifters
* inp is the (+) input (topn side), inn the (-) input: cmp = 1 when v(inp) > v(inn)
* pd comes from the soc's digital side at vddd; pda is its vdda copy for the preamp and the bias
xpre vdda vssa inp inn ib_pre pda op on cmp_preamp
xoos vdda vssa op on lp ln vlcm aza azab cmp_oos
xlat vdda vssa lp ln clka q qb sm sp cmp_latch
xclr vdda vssa sm sp op on cmp_clear
xlspd vddd vdda vssd vssa pd pda pdab ls_up
xlsaz vddd vdda vssd vssa az aza azab ls_up
xlsck vddd vdda vssd vssa clkc clka clkab ls_up
xlsq vdda vddd vssa vssd q qb cmp ls_dn

.ends cmp_core
