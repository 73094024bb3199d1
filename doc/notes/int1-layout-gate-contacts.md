# Split gates in the first LVS of int1

The first LVS of the drawn int1 found 36 nfet_01v8_lvt devices against 28 in the schematic, and extra source and drain connections on vgp and vgn. For multi-finger gates shorter than 0.19 um, the kit's generator stretches the finger pitch and puts the poly contacts on alternate ends of the fingers. The script tied only the gate pads on the side facing the channel, so every other finger of the switch nfets had a gate of its own. The script now draws a metal1 bar over the pads on both ends of every transistor and joins the two bars with a strap at the transistor's left end. LVS then matched.
