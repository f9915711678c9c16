* DSB noise figure estimate at 6.5 GHz with the quad frozen
.include $ROOT/build/netlist/downmixer.spice

* supplies and bias
vdd vdd 0 {vdd}
bibias vdd ibias i=50u*(temper+273.15)/300.15*260/rsh_rppd

* RF from 50 ohm, mid code
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
rlop lop 0 50
rlon lon 0 50
vt4 t4_source 0 {vddd}
vt3 t3_source 0 0
vt2 t2_source 0 0
vt1 t1_source 0 0
vt0 t0_source 0 0
rt4 t4_source t4 200
rt3 t3_source t3 200
rt2 t2_source t2 200
rt1 t1_source t1 200
rt0 t0_source t0 200
xdut rf lop lon ifp ifn ibias t0 t1 t2 t3 t4 vdd 0 downmixer
rload ifp ifn 100
cifp ifp 0 1p
cifn ifn 0 1p

* The LO lines are AC-coupled, so the quad is frozen by 5 mA pushed into the LOP
* taps and drawn from the LON taps. That puts about 0.5 V across the quad bases and
* nets to zero at VLOB.
ifreeze_p1 0 xdut.lp1 dc 5m
ifreeze_p2 0 xdut.lp2 dc 5m
ifreeze_n1 xdut.ln1 0 dc 5m
ifreeze_n2 xdut.ln2 0 dc 5m

btemperature temperature_used 0 v=temper

.control
set num_threads=1
op
let kelvin = v(temperature_used) + 273.15
set kelvin_value = "$&kelvin"
noise v(ifp,ifn) vrf lin 1 6.5G 6.5G
setplot noise1
let source_density = 4*1.380649e-23*$kelvin_value*50
let nf_frozen = 10*log10(inoise_spectrum^2/source_density)
echo "temperature_k = $kelvin_value"
* Hard switching keeps the white output density but converts the source's noise from
* both sidebands with (2/pi)^2 each, so the DSB figure is pi^2/8 of the frozen one.
let nf_dsb = nf_frozen + 10*log10(3.14159265^2/8)
echo "nf_frozen_6p5_db = $&nf_frozen"
echo "nf_dsb_6p5_db = $&nf_dsb"
.endc
.end
