.subckt section ap an bp bn ctl l=125.8p c=8f
xva ap an ctl varactor
xline ap an bp bn line l={l} c={c}
xvb bp bn ctl varactor
.ends section
