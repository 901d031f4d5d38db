* nr_divider output noise at mid-code
.include ../ip/nr_divider.spice

* KLU breaks .noise, so the deck asks for the sparse solver.
.options sparse

vdd vdd 0 {vdd}
vout vout 0 dc 0.95 ac 0

* code 16 through the pins' source resistance
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k
rtrim4 trim4 vdd 10k
xdivider vdd 0 vout fb trim0 trim1 trim2 trim3 trim4 nr_divider

* OTA gate and wiring
cload fb 0 0.2p

* Thevenin probe
* A 1 A AC current into fb gives the source resistance; ideal sources add no noise.
iprobe 0 fb dc 0 ac 1

* circuit temperature, for 4kTR
btemperature temperature 0 v=temper

.control
set num_threads=1
op
let kelvin = v(temperature) + 273.15
ac lin 1 1k 1k
let resistance = real(v(fb))
let thermal = sqrt(4 * 1.380649e-23 * kelvin * resistance * (10e3 - 100))
set thermal = $&thermal
set resistance_value = $&resistance
noise v(fb) vout dec 50 100 10k
setplot noise2
let fb_noise_uvrms = onoise_total * 1e6
let thermal_uvrms = $thermal * 1e6
let thevenin_ohm = $resistance_value
let noise_to_thermal = fb_noise_uvrms / thermal_uvrms
print fb_noise_uvrms thermal_uvrms thevenin_ohm noise_to_thermal
.endc

.end
