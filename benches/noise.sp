* noise.sp    ENC at 50 fF and 1 nA, high gain, with pulse shape
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

.param thit=2u qe=1.602e-19/1n ileak=1n cd=50f

* ------------------------------------------------------------------------------
* Supply, pins and detector
* ------------------------------------------------------------------------------
Vdd    vdd 0 {vdd}
Xen    en pin_driver level={vdd}
Xhi    hi pin_driver level={vdd}
Xlo    lo pin_driver level=0
Xdac   vdd vdd ib dac_mirror
Xamp   in out en lo hi ib vdd 0 preamp
Xdet   in detector cd={cd} ileak={ileak}
Cl     out 0 20f

* charge source, 1000 e for the transient and unit AC for .noise
Iq     in 0 dc 0 ac 1 pwl(0 0 {thit} 0 {thit+0.1n} {1000*qe} {thit+1n} {1000*qe} {thit+1.1n} 0)

* Shot noise of the leakage. .noise treats the ideal leakage source as silent,
* so a resistor with 2qI of current noise is AC-coupled onto the input. Its
* temperature sets 4kT/R = 2qI, and 1 Tohm keeps its load off the input.
.param rshot=1e12 tshot={2*1.602e-19*ileak*rshot/(4*1.380649e-23)-273.15}
Rshot  in sh {rshot} temp={tshot}
Csh    sh 0 1m

.control
* Where Newton fails, the operating point comes from a 200 us transient, so
* that the hold loop has settled as it does after a power-up.
optran 1 1 1 50n 200u 0
save v(out)
tran 0.2n 4u
meas tran base avg v(out) from=1.8u to=1.99u
meas tran peak max v(out) from=2u to=3u
let vtop = base + 0.999 * (peak - base)
meas tran tpk when v(out)=vtop rise=1 from=2u to=3u
let v10 = base + 0.1 * (peak - base)
let v90 = base + 0.9 * (peak - base)
let vfall = base + (peak - base) / 2.718282
meas tran t10 when v(out)=v10 rise=1 from=2u to=3u
meas tran t90 when v(out)=v90 rise=1 from=2u to=3u
meas tran tfall when v(out)=vfall fall=1 from=2u to=4u
let per_e = (peak - base) / 1000
let per_e_uv = per_e * 1e6
let tau_r_ns = (t90 - t10) / 2.197 * 1e9
let tau_f_ns = (tfall - tpk) * 1e9
echo "peak_uv_per_e = $&per_e_uv"
echo "tau_r_ns = $&tau_r_ns"
echo "tau_f_ns = $&tau_f_ns"
set per_e = $&per_e

delete all
noise v(out) Iq dec 40 10k 500meg
setplot noise2
let enc = onoise_total / $per_e
echo "enc_e = $&enc"
.endc
.end
