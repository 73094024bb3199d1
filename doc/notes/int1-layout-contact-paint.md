# Lost contacts in the int1 layout script

The first DRC runs of the switch region showed via1 slivers 5 nm wide and metal2 that no longer enclosed its via. In Magic, metal painted over a contact replaces the contact where the two overlap, and the script extended its metal2 bars after it had dropped the vias on them. Centres that were off the 5 nm grid added slivers of their own. The script now collects every cut and paints them all last, and it puts each contact's centre on the grid.
