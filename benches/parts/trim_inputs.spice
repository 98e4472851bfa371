* The trim register's outputs on vddd, each bit and its complement, through
* the five level shifters to the channel's 3.3 V bits b0 to b4.
* code: trim code 0 to 31
.subckt trim_inputs b0 b1 b2 b3 b4 vdd vss code=16
Va0 a0 vss {vddd*(floor(code/1)-2*floor(code/2))}
Va1 a1 vss {vddd*(floor(code/2)-2*floor(code/4))}
Va2 a2 vss {vddd*(floor(code/4)-2*floor(code/8))}
Va3 a3 vss {vddd*(floor(code/8)-2*floor(code/16))}
Va4 a4 vss {vddd*(floor(code/16)-2*floor(code/32))}
Va_n0 a_n0 vss {vddd*(1-floor(code/1)+2*floor(code/2))}
Va_n1 a_n1 vss {vddd*(1-floor(code/2)+2*floor(code/4))}
Va_n2 a_n2 vss {vddd*(1-floor(code/4)+2*floor(code/8))}
Va_n3 a_n3 vss {vddd*(1-floor(code/8)+2*floor(code/16))}
Va_n4 a_n4 vss {vddd*(1-floor(code/16)+2*floor(code/32))}
Xls0 a0 a_n0 b0 vdd vss nt_lvlsh
Xls1 a1 a_n1 b1 vdd vss nt_lvlsh
Xls2 a2 a_n2 b2 vdd vss nt_lvlsh
Xls3 a3 a_n3 b3 vdd vss nt_lvlsh
Xls4 a4 a_n4 b4 vdd vss nt_lvlsh
.ends trim_inputs
