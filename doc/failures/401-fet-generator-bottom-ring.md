# 401: the kit's FET generator put the guard ring too close to the gate with no bottom contact

Seen: first `signoff run signoff/etal_buf.toml --only drc,lvs` of the drawn buffer: KLayout DRC
pSD.i / pSD.i1 on 65 PMOS units and pSD.j / pSD.j1 on 61 NMOS units (pSD 0.22 um from the
gate against 0.40 um inside ThickGateOx), every one at the unit's lower ring side.
Cause: `magic::gencell sg13g2::sg13_hv_nmos ... guard 1 botc 0` drops the lower gate contact
and moves the ring's lower side in to the diffusion, closer than the HV pSD rules allow.
Fix: the units are drawn with `topc 1 botc 1 viagate 0` (layout/etal_buf.tcl); the script puts
the via on the upper gate contact itself, so the lower one carries no Metal2 beside the drain
and source drops. Guard: the drc check of signoff/etal_buf.toml.
