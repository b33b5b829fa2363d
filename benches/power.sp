Mounch analog power in operation, LOs running, no input
.include ../spice/transconductors.spice
.include ../spice/mounch.spice
.include common/chip_drive.spice

Vdd vdd 0 {vdd}
Rs_p rf_p 0 50
Rs_n rf_n 0 50

Xdut vdd 0 rf_p rf_n out_p out_n lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3
+ trim0 trim1 trim2 trim3 trim4 0 0 0 0 0 cmp mounch
Xdrive vdd 0 lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3 out_p out_n chip_drive
Xcode vdd 0 trim0 trim1 trim2 trim3 trim4 fixed_code code=16

* The drivers' and trim buffers' currents leave through their own sources, so they are taken off here.
* Without a maximum step ngspice limits the step to the 5 ps print step, which costs half as much again.
.tran 5p 150n 0 10p
.meas tran supply_ma avg par('-i(Vdd)*1e3') from=110n to=150n
.meas tran drive_ma avg par('i(v.xdrive.vdrive)*1e3') from=110n to=150n
.meas tran logic_ma avg par('i(v.xcode.vlogic)*1e3') from=110n to=150n
.meas tran analog_mw param='(supply_ma-drive_ma-logic_ma)*vdd'
.end
