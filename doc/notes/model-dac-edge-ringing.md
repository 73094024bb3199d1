# sndr bench: DAC edge rings into held virtual grounds

The first comparator and DAC deck stopped with "I1 did not cross zero once after the falling edge". The DAC outputs were held by voltage sources at the virtual-ground levels, and with the trapezoidal rule the differential current through those sources rang between -39 uA and +51 uA for about a nanosecond after each edge.

The deck now runs with Gear integration. The current still crosses zero two or three times within 0.1 ns where the switch gates kick it, so the delay is read at the last crossing after the falling clock, and the bench fails when the crossings spread over more than 0.5 ns.
