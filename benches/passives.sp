prism-tap passives: inductor models at 60 GHz
.include spice/ind4t.spice
.include spice/xfmr4t.spice
.include spice/tap_amp.spice
.include spice/prism_tap_rf.spice

* inductors, driven by 1 A so that the node voltage is the impedance
iin 0 nin dc 0 ac 1
xl_in nin 0 0 0 ind4t l={l_in_value}
ic2 0 nc2 dc 0 ac 1
xl_c2 nc2 0 0 0 ind4t l={l_c2_value}
iout 0 nout dc 0 ac 1
xl_out nout 0 0 0 ind4t l={l_out_value}

* interstage transformer, open-circuit z from each side
iprim 0 pp dc 0 ac 1
xxfmr_p pp 0 ps 0 0 0 xfmr4t lp={l_p_value} ls={l_s_value} k={k_is_value}
isec 0 ss dc 0 ac 1
xxfmr_s sp 0 ss 0 0 0 xfmr4t lp={l_p_value} ls={l_s_value} k={k_is_value}


.control
set num_threads=1
ac dec 100 0.5g 200g
let w = 2*pi*frequency

* each figure comes straight from its meas, so a failed one prints nothing
let lin = imag(v(nin))/w*1e12
let qin = imag(v(nin))/real(v(nin))
let lc2 = imag(v(nc2))/w*1e12
let qc2 = imag(v(nc2))/real(v(nc2))
let lout = imag(v(nout))/w*1e12
let qout = imag(v(nout))/real(v(nout))
meas ac l_in_ph find lin at=60e9
meas ac q_in find qin at=60e9
meas ac l_c2_ph find lc2 at=60e9
meas ac q_c2 find qc2 at=60e9
meas ac l_out_ph find lout at=60e9
meas ac q_out find qout at=60e9

let lprim = imag(v(pp))/w*1e12
let qprim = imag(v(pp))/real(v(pp))
let lsec = imag(v(ss))/w*1e12
let qsec = imag(v(ss))/real(v(ss))
let kx = imag(v(ps))/sqrt(imag(v(pp))*imag(v(ss)))
meas ac lp_xfmr_ph find lprim at=60e9
meas ac q_xfmr_p find qprim at=60e9
meas ac ls_xfmr_ph find lsec at=60e9
meas ac q_xfmr_s find qsec at=60e9
meas ac k_xfmr find kx at=60e9

.endc
.end
