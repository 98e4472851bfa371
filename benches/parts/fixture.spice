* The channel on its board: two matched PM sources through the 1 ns and the
* 26 ns lines, the reference current, the clock and the ADC input.
* amp, amp2: first and second crossing in full scales; tpulse: source start
* (the pulse reaches in_d 1 ns later); tclk: first sampling edge;
* code: trim code 0 to 31, loaded on vddd; rsec_l: the 26 ns line's series
* loss per section (benches/parts/lines.spice).
.include blocks/natis_channel.spice
.include benches/parts/pm_source.spice
.include benches/parts/lines.spice
.include benches/parts/clock.spice
.include benches/parts/iref.spice
.include benches/parts/trim_inputs.spice
.include benches/parts/adc_model.spice

.subckt natis_fixture out vdd vss amp=1 amp2=0 tpulse=8n tclk=3n code=16 rsec_l=1m
Xsd ad vss pm_source amp={amp} amp2={amp2} t0={tpulse}
Xsl al vss pm_source amp={amp} amp2={amp2} t0={tpulse}
Xld ad in_d vss line_1ns
Xll al in_l vss line_26ns rsec={rsec_l}
Xiref iref vdd iref_source
Xclk clk vss clock_source trise={tclk}
Xadc out vdd vss adc_model trise={tclk}

* TRIM BITS
Xtrim b0 b1 b2 b3 b4 vdd vss trim_inputs code={code}

Xdut in_d in_l clk iref b0 b1 b2 b3 b4 out vdd vss natis_channel
.ends natis_fixture
