.subckt section ap an bp bn ctl l=134p c=8f
xva ap an ctl varactor
xline ap an bp bn line l={l} c={c}
xvb bp bn ctl varactor

* n-well junction of each varactor, which magic does not extract from the drawn bank. the
* kit models no plain n-well, so its isolated well to substrate diode stands in, sized to
* the drawn well (190 um2, 61 um), as in the driver bench
xwella ctl 0 ddnwpsub w=21.8u l=8.72u
xwellb ctl 0 ddnwpsub w=21.8u l=8.72u
.ends section
