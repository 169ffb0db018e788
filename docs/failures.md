# Design failures

Each failure met while designing EURUS-SAR, with its cause and its fix. Figures are from the schematic unless a line says otherwise.

## Bias (sar_bias)

| what failed | cause | fix |
|---|---|---|
| After a 1 us supply ramp at ss the bias stayed near 1.4 nA | the first sense copy charged its 72 fF capacitor too fast, so injection stopped after about 50 ns, before the pair's 1.7 pF of gate load was charged; the loop then grows only over tens of microseconds | sense device L = 4 with a 128 fF capacitor, injector L = 8, pair at L = 0.5 (a quarter of the gate area) |
| bias_startup read the current as still moving at tt | trapezoidal integration made the sunk current ring by 2.5% between the last points | the deck integrates with gear |
| The settling time after the ramp took the power-down edge's kick as the final value | the window ran up to the power-down edge | the window ends 50 ns before pd reaches 5% |
| res_high_po_0p35 was not found | the combined library that the benches load has only the generic res_high_po | generic res_high_po with W = 0.35 |

## Comparator (cmp_core)

| what failed | cause | fix |
|---|---|---|
| Preamplifier gain 0.72 to 2.4, and the pair in triode at ff, CM 0.2 V (Vsd 0.11 V) | pair 10/0.5 in moderate inversion, diode loads 1/1 with a high gm/Id and a high output common mode | pair 40/1.5, long lvt loads (1/2), cross-coupled sinks beside the diodes |
| Sinks biased by a mirror clipped at about 14 mV of input | a sink taking 80% of the current leaves too little in the diode once the input moves | cross-coupled sinks in a 2:3 ratio to the diodes, which clip only past about 25 mV |
| The latch repeated its previous decision with 4.5 mV at its inputs | the NAND SR inputs loaded the two StrongARM outputs unequally, by the stored state | inverter buffers on both outputs, then a NOR SR latch |
| 0.46 mV of offset with mismatch off | reltol = 1e-3 | reltol = 1e-5 in the offset deck, at no extra CPU time |
| cmp_gain printed gains of 0, 1 and 2 and exited 0 | vectors made with let are lost when the next analysis opens a new plot | values cross plots with set |
| Latch offset sigma about 4 mV, at its budget | input pair 4/0.5 and minimum-length cross-coupled devices | input pair 8/0.5, cross-coupled devices at L = 0.3 |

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
| The first converter run took 5.4 minutes for one conversion, most of it in the 80-cycle wait | the deck's 1 ns print step capped the time step where nothing moves | a coarser print step; edges still set breakpoints |
