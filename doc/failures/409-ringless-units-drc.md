# 409: ringless units in one tap ring broke Metal1 and contact rules

Seen: `signoff run signoff/etal_cmp.toml --only drc` on the first comparator layouts: M2.b at
XMP12 (l 0.4 um), M1.d on the gate contacts of every unit shorter than 0.8 um and on the drain
and source pads of the 0.25 um charge dummies, Cnt.b at the corners of a segment's tap ring.
Cause: without the generator's ring, a short gate's contact (0.46 x 0.16 um) is under the least
Metal1 area and its via sits 0.11 um from the drain's Metal2; a 0.25 um wide unit has 0.3 x
0.21 um pads; the ring's four rows of cuts met at its corners.
Fix: layout/etal_cmp.tcl grows short gates' contacts outwards and lifts their via, grows a
narrow unit's pads 0.15 um outwards with a wider gap beside it, and stops the side cuts 0.2 um
short of the corners. Guard: the drc check of signoff/etal_cmp.toml.
