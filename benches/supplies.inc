* Bench supplies, references and sensor

* Every supply, reference and the bias current ramp up over supply_ramp when powerup = 1.
* Benches leave powerup at 0, so the sources are constant from the operating point on.
.param powerup=0 supply_ramp=1u

* supplies, through 1 ohm; the kit buffers have their own
Vsupply vdd_src 0 PWL(0 {vdd * (1 - powerup)} {supply_ramp} {vdd})
Rsupply vdd_src vdd 1
Vlogic vlogic 0 PWL(0 {vdd * (1 - powerup)} {supply_ramp} {vdd})
Vsss vsss 0 0

* references through 100 ohm with 10 pF
Vref_src vref_src 0 PWL(0 {vref * (1 - powerup)} {supply_ramp} {vref})
Rref vref_src vref 100
Cref vref 0 10p
Vdump_src vdump_src 0 PWL(0 {vref * (1 - powerup)} {supply_ramp} {vref})
Rdump vdump_src vdump 100
Cdump vdump 0 10p

* cascode gate through 1 kohm with 10 pF
Vcasc_src vcasc_src 0 PWL(0 {0.8 * (1 - powerup)} {supply_ramp} 0.8)
Rcasc vcasc_src vcasc 1k
Ccasc vcasc 0 10p

* bias current with 10 Mohm in parallel
Ibias vdd ibias PWL(0 {10u * (1 - powerup)} {supply_ramp} 10u)
Rbias vdd ibias 10Meg

* sensor: bias current and its capacitance
Isensor 0 in {isensor}
Csensor in 0 1p
