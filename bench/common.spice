* Reference and trim pins of the regulator benches

.param code=16
.param trim_bit0={code-2*floor(code/2)} trim_bit1={floor(code/2)-2*floor(code/4)}
.param trim_bit2={floor(code/4)-2*floor(code/8)} trim_bit3={floor(code/8)-2*floor(code/16)}
.param trim_bit4={floor(code/16)}

* 0.6 V reference through 1 kOhm, its resistor noiseless so that .noise leaves the reference out
vreference vref_source 0 0.6
rreference vref_source vref 1k noisy=0

* trim pins follow the cell, since the fuse bank sits on the same rail
btrim0 trim0_source 0 v={trim_bit0}*v(vdd)
btrim1 trim1_source 0 v={trim_bit1}*v(vdd)
btrim2 trim2_source 0 v={trim_bit2}*v(vdd)
btrim3 trim3_source 0 v={trim_bit3}*v(vdd)
btrim4 trim4_source 0 v={trim_bit4}*v(vdd)
rtrim0 trim0_source trim0 10k
rtrim1 trim1_source trim1 10k
rtrim2 trim2_source trim2 10k
rtrim3 trim3_source trim3 10k
rtrim4 trim4_source trim4 10k
