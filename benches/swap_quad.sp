swap quad loss, return loss and path balance
.param vdd=1.2
.include ../cells/line.spice

* 100 ohm differential ports
vsap sap 0 dc 0 ac 0.5
vsan san 0 dc 0 ac -0.5
rap sap ap 50
ran san an 50
rbp bp 0 50
rbn bn 0 50

* quad between its matching lines, as in the shifter
xlin ap an qap qan line l=110p c=4f
xquad qap qan qbp qbn swap swap_b 0 swap_quad
xlout qbp qbn bp bn line l=110p c=4f

* swap and swap_b from their drivers
vsup vsup 0 {vdd}
vin in 0 {vdd}
vinb inb 0 0
xdrv in swap vsup 0 driver
xdrvb inb swap_b vsup 0 driver

.control
op
let supply = v(vsup)
set supply = "$&supply"

* straight path
ac lin 1 60g 60g
let s11 = 2 * (v(ap) - v(an)) - 1
let s21 = 2 * (v(bp) - v(bn))
let straight_loss_db = -db(s21)
let straight_return_loss_db = -db(s11)
print straight_loss_db straight_return_loss_db

* crossed path
alter vin dc = 0
alter vinb dc = $supply
ac lin 1 60g 60g
let s11 = 2 * (v(ap) - v(an)) - 1
let s21 = 2 * (v(bp) - v(bn))
let crossed_loss_db = -db(s21)
let crossed_return_loss_db = -db(s11)
let path_error_deg = (180 / pi) * ph(s21 / (0 - ac1.s21))
print crossed_loss_db crossed_return_loss_db path_error_deg

* the worse path
let loss_db = max(ac1.straight_loss_db, crossed_loss_db)
print loss_db
.endc
.end
