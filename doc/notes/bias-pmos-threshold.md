# Plain PMOS units left no room for the cascode gate

A characterization run of a pfet_01v8 unit (W/L = 22/2, 11 fingers) at 12.5 uA gave a source-gate voltage of 1.18 V at tt and 1.28 V at ss_cold. At 1.62 V the PMOS cascode gate would then have to sit near 0.1 V, below what the NMOS sink in the cascode-gate branch needs to stay saturated.

Every current-carrying PMOS in the bias and DAC paths is pfet_01v8_lvt, whose unit needs 0.69 V at tt and 0.87 V at ss_cold. The PMOS cascode gate is then 0.50 V at ss_cold.
