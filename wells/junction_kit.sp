* one isolated p-well junction on the kit's ngspice card
* ---------------------------------------------------------------------------
* junction_kit.sp    bit 0 p-well junction, kit's ngspice card
* ---------------------------------------------------------------------------
* As junction_combined.sp, with the card of libs.tech/ngspice/parasitics.
* Its corner multipliers follow the combined library's sw_pw_dnw_cj, so that
* the two cards differ in rs alone at tt.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn.model.spice
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_pw_dnw_cj/3.8945e-4}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}
.option gmin=1e-15 reltol=1e-4
.temp 27

vsupply vdd 0 pwl(0 0 1u 5)
rload well 0 1g
djunction well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20.54 pj=18.18

.tran 10n 10u

.control
run
let series_ohm = @sky130_fd_pr__model__parasitic__diode_pw2dn[rs] / @djunction[area]
let reached_us = time[length(time) - 1] / 1u
print series_ohm reached_us
.endc
.end
