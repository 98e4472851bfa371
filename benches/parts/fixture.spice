* The channel on its board: two matched PM sources through the 1 ns and the
* 26 ns lines, the reference current, the clock and the ADC input.
* amp, amp2: first and second crossing in full scales; tpulse: source start
* (the pulse reaches in_d 1 ns later); tclk: first sampling edge;
* code: trim code 0 to 31, loaded on vddd.
.include blocks/natis_channel.spice
.include benches/parts/pm_source.spice
.include benches/parts/lines.spice
.include benches/parts/clock.spice
.include benches/parts/iref.spice
.include benches/parts/adc_model.spice

.subckt natis_fixture out vdd vss amp=1 amp2=0 tpulse=8n tclk=3n code=16
Xsd ad vss pm_source amp={amp} amp2={amp2} t0={tpulse}
Xsl al vss pm_source amp={amp} amp2={amp2} t0={tpulse}
Xld ad in_d vss line_1ns
Xll al in_l vss line_26ns
Xiref iref vdd iref_source
Xclk clk vss clock_source trise={tclk}
Xadc out vdd vss adc_model trise={tclk}

* TRIM BITS
* The trim register's outputs on vddd, each bit and its complement, drive the level shifters.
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

Xdut in_d in_l clk iref b0 b1 b2 b3 b4 out vdd vss natis_channel
.ends natis_fixture
