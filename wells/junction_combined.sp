* one isolated p-well junction on the combined library's card
* ---------------------------------------------------------------------------
* junction_combined.sp    bit 0 p-well junction, combined card
* ---------------------------------------------------------------------------
* The bit 0 well (20.54 um^2, 18.18 um) from a 1 GOhm node to a supply that
* ramps to 5 V in 1 us. The series resistance is the one that ngspice uses,
* the card's rs over the instance's area.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 reltol=1e-4
.temp 27

vsupply vdd 0 pwl(0 0 1u 5)
rload well 0 1g
xjunction well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20.54 perim=18.18

.tran 10n 10u

.control
run
let series_ohm = @xjunction:diodeint[rs] / @d.xjunction.dsky130_fd_pr__model__parasitic__diode_pw2dn[area]
let reached_us = time[length(time) - 1] / 1u
print series_ohm reached_us
.endc
.end
