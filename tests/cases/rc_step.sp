RC step for the measurement tests

* A 10k resistor charges 100 fF from a 1.8 V pulse, so tau = 1 ns.
* CLKB is the pulse inverted, a clock whose falling edge starts the charge.
vin in 0 pulse(0 1.8 1n 20p 20p 19.98n 40n)
vclkb clkb 0 pulse(1.8 0 1n 20p 20p 19.98n 40n)
r1 in out 10k
c1 out 0 100f

.control
set num_threads=1
tran 2p 81n 0 5p
write rc_step.raw v(in) v(clkb) v(out) i(vin)
set filetype=ascii
write rc_step_ascii.raw v(in) v(clkb) v(out) i(vin)
.endc

.end
