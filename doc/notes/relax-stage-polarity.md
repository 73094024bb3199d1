# relax: decision polarity after the second gain stage

The second gain stage (MPG with the MNG current sink) was added to speed up the comparator. In the next stand-in run at tt the loop no longer relaxed: osc toggled every 1.6 ns and the supply current rose to 7 mA.

The PMOS common-source stage inverts, so node z is low when the differential input is above the selected threshold. The NOR that forms the state still took one inversion of the old node y, which turned the positive feedback through the input mux into negative feedback and made a ring oscillator.

The fix is a second inverter (I0) between I1 and the NOR, so the state again follows the comparator decision. If you change the number of stages between y and st, check that a trip still moves the mux towards a larger overdrive.
