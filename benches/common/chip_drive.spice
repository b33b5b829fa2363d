.include lo_drive.spice

* LO SETS AND LNA LOAD AROUND THE IP
* The drivers sit behind their own zero-volt source on the IP's vdd, so supply noise reaches the clock
* levels while their current stays out of the IP's power.
.subckt chip_drive vdd vss lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3
+ out_p out_n
Vdrive vdd vdd_drive 0
Xlo900 vdd_drive vss lo900_0 lo900_1 lo900_2 lo900_3 lo_drive period={1/900e6}
Xlo850 vdd_drive vss lo850_0 lo850_1 lo850_2 lo850_3 lo_drive period={1/850e6}

* LNA input, 250 fF per side and 5 kohm differential
XCp out_p vss cap_cmim w=12.85u l=12.85u
XCn out_n vss cap_cmim w=12.85u l=12.85u
XRl out_p out_n vss rppd w=1u l=19.2u b=0
.ends chip_drive

* FIXED TRIM CODE
* Kit buffers on the drivers' supply, as the logic would drive the bits.
.subckt fixed_code vdd vss trim0 trim1 trim2 trim3 trim4 params: code=16
Vlogic vdd vdd_logic 0
Vbit0 bit0 vss {vdd*(floor(code/1)-2*floor(code/2))}
Vbit1 bit1 vss {vdd*(floor(code/2)-2*floor(code/4))}
Vbit2 bit2 vss {vdd*(floor(code/4)-2*floor(code/8))}
Vbit3 bit3 vss {vdd*(floor(code/8)-2*floor(code/16))}
Vbit4 bit4 vss {vdd*(floor(code/16)-2*floor(code/32))}
Xbuf0 trim0 bit0 vdd_logic vss sg13g2_buf_1
Xbuf1 trim1 bit1 vdd_logic vss sg13g2_buf_1
Xbuf2 trim2 bit2 vdd_logic vss sg13g2_buf_1
Xbuf3 trim3 bit3 vdd_logic vss sg13g2_buf_1
Xbuf4 trim4 bit4 vdd_logic vss sg13g2_buf_1
.ends fixed_code
