* chip top

.subckt chip vdd vss in en out
xbuf vdd vss in en out buf
.ends chip
