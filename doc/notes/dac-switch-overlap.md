# Switch drivers crossed at mid-rail

The first drivers were NOR and NAND pairs with ordinary sizing. In the tt transient the falling edge of the bit showed a 20 uA common-mode spike and a slow tail, with the differential current still 4% short 2 ns after the edge. The logic kept the two gates of a pair from being off together, but only at the gate threshold near mid-rail. The NMOS switches sit with their sources near 0.8 V, so they turn off at about 1.3 V of gate voltage, and the PMOS switches turn off about 0.5 V below their sources.

The NOR gates now have a weak series pull-up (W/L = 0.84/0.3) and a strong pull-down, and the NAND gates a strong pull-up and a weak series pull-down (0.42/0.3). The gate crossings move towards the points where the switches really turn off, and the falling edge now settles within 1% in 1.36 ns at tt.
