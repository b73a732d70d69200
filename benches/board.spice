* board parts around the modulator

* phase inductor: 10 uH, DCR 1.0 ohm, 12.98 kohm across L gives Q = 20.0 at 10 MHz
.subckt phase_inductor A B
L1 A mid 10u
Rdcr mid B 1.0
Rac A mid 12.98k
.ends phase_inductor

* PA load: 50 ohm with 200 pF decoupling
.subckt pa_load OUT VSS
Rpa OUT VSS 50
Cdec OUT VSS 200p
.ends pa_load
