* eurus_sar bench parts: every source the macro sees, with its own impedance

* supply pin: 1 ohm source, 1 nF at the pin
.subckt bp_supply pin gnd params: v=1.8
Vs src gnd {v}
Rs src pin 1
Cpin pin gnd 1n
.ends bp_supply

* reference: 1.2 V through 10 ohm, 1 nF at the pin
.subckt bp_vref pin gnd
Vs src gnd {1.2 + 0}
Rs src pin 10
Cpin pin gnd 1n
.ends bp_vref

* top-plate common mode: 0.4 V through 100 ohm, 100 pF at the pin
.subckt bp_vcm pin gnd
Vs src gnd {0.4 + 0}
Rs src pin 100
Cpin pin gnd 100p
.ends bp_vcm

* analog input: source impedance between the bench's waveform and the pin
.subckt bp_rin src pin
Rs src pin 1k
.ends bp_rin

* clock, reset and power-down: 50 ohm drivers
.subckt bp_rdig src pin
Rs src pin 50
.ends bp_rdig

* 16 MHz clock, 200 ps edges, high level v
.subckt bp_clk pin gnd params: v=1.8 period=62.5n
Vs src gnd pulse(0 {v} 0 200p 200p {period/2 - 200p} {period})
Rs src pin 50
.ends bp_clk
