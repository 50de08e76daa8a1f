.include section.spice

.subckt shifter inp inn outp outn c1 c2 c3 c4 c5 c6 c7 swap swap_b vss
xs1 inp inn n1p n1n c1 section
xs2 n1p n1n n2p n2n c2 section
xs3 n2p n2n n3p n3n c3 section
xs4 n3p n3n n4p n4n c4 section
xs5 n4p n4n n5p n5n c5 section
xs6 n5p n5n n6p n6n c6 section
xs7 n6p n6n n7p n7n c7 section

* common-mode return at the middle of the line
xcm n4p n4n vss cm_return

* swap quad between two short lines, a matched pi with the quad's own capacitance
xlin n7p n7n qap qan line l=110p c=4f
xquad qap qan qbp qbn swap swap_b vss swap_quad
xlout qbp qbn outp outn line l=110p c=4f
.ends shifter
