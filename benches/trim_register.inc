* trim register of the controller, one kit buffer a bit on its supply
* trim_code is the register's reset value unless a deck sets another
.param trim_code=139
.subckt trim_register VCCD VSS trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
vbit0 bit0 VSS {vccd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
vbit1 bit1 VSS {vccd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vbit2 bit2 VSS {vccd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vbit3 bit3 VSS {vccd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vbit4 bit4 VSS {vccd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vbit5 bit5 VSS {vccd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vbit6 bit6 VSS {vccd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}
vbit7 bit7 VSS {vccd * (floor(trim_code / 128) - 2 * floor(trim_code / 256))}
xbuf0 bit0 VSS VSS VCCD VCCD trim0 sky130_fd_sc_hd__buf_1
xbuf1 bit1 VSS VSS VCCD VCCD trim1 sky130_fd_sc_hd__buf_1
xbuf2 bit2 VSS VSS VCCD VCCD trim2 sky130_fd_sc_hd__buf_1
xbuf3 bit3 VSS VSS VCCD VCCD trim3 sky130_fd_sc_hd__buf_1
xbuf4 bit4 VSS VSS VCCD VCCD trim4 sky130_fd_sc_hd__buf_1
xbuf5 bit5 VSS VSS VCCD VCCD trim5 sky130_fd_sc_hd__buf_1
xbuf6 bit6 VSS VSS VCCD VCCD trim6 sky130_fd_sc_hd__buf_1
xbuf7 bit7 VSS VSS VCCD VCCD trim7 sky130_fd_sc_hd__buf_1
.ends trim_register
