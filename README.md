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
                            PD ───▶│ start-up, PD  │   └──────────────────────────┘◀── CLK, RST_N, PD
```

The input is sampled on the bottom plates of two binary-weighted cap_mim_m3_1 arrays while both top plates are held at VCM. The auto-zero switches open first, while the top plates are still held, so the preamplifier's offset is stored on the coupling capacitors with no signal in it. The top-plate switches then open, which is the sample instant, and ten bit trials follow. A bit is kept when V(topn) > V(topp).

## Commands

| command | what it does |
|---|---|
| `make demo` | builds everything and converts the six DC inputs of the specification at the typical corner on the whole transistor circuit, printing each code beside its ideal one (the main job) |
| `make test` | builds everything, runs the measurement tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make` | netlists the xschem leaves and builds the control's views into build/ |

## Tools

The project needs these tools on PATH: ngspice 45 (with XSPICE d_cosim and KLU), xschem, Icarus Verilog, Yosys, tclsh and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list in signoff/pending.

## Blocks

| block | kind | file |
|---|---|---|
| sar_bias | weak-inversion beta multiplier with start-up and power-down | xschem/sar_bias.sch |
| cdac | one side of the capacitive DAC, used twice | xschem/dac_ctl.sch, dac_sw.sch, dac_array.sch, dac_top.sch, cells/cdac.spice |
| cmp_core | preamplifier, output offset storage, StrongARM and SR latch, level shifters | xschem/cmp_preamp.sch, cmp_oos.sch, cmp_latch.sch, ls_up.sch, ls_dn.sch, cells/cmp_core.spice |
| eurus_sar | the analog macro with the control's ports | cells/eurus_sar.spice |
| sar_ctrl | SAR control | rtl/sar_ctrl.sv |

The leaf schematics are typed out by xschem/gen/gen_sch.tcl from the device tables beside it (one table a cell, with the reason for each size), so the tables are the sources and the .sch files are generated. The levels above the leaves are hand-written SPICE. In the benches the control runs as Icarus RTL in d_cosim, except in the power and power-down benches, where its Yosys mapping to sky130_fd_sc_hd runs on the kit's cell SPICE.

## Results

RESULTS_TABLE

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
| PD | input | VDDA | high powers down bias and comparator and holds the control in reset |
| DOUT[9:0], DONE | output | VDDD | offset binary, code = floor(Vd/LSB) + 512 clipped to 0 to 1023; DONE is high for one cycle when DOUT is new |
