* calibration oscillator

.subckt oscillator vdd vss en ib_ota ib_relax vcm c0 c1 c2 c3 c4 osc

* integrator copy, reset held off
xint1 vdd vss drvp drvn vgp vgn outp outn vcm ib_ota c0 c1 c2 c3 c4 vss int1

* comparator, drive and ladders
xrelax vdd vss en ib_relax outp outn drvp drvn osc relax

.ends oscillator
