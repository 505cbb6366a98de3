cmfb2 common-mode loop gain of gm2 with its second-integrator loads

* supply
Vdda vdda 0 {vdd}

* biases from the bias cell, references through their source impedances
Vrefp refp_source 0 0.85
Rrefp refp_source vrefp 1k
Crefp vrefp 0 1p
Vrefn refn_source 0 0.55
Rrefn refn_source vrefn 1k
Crefn vrefn 0 1p
Xbias vdda 0 vrefp vrefn 0 vbl vbla vbn vbp vcm1 vcm2_bias vbd vbdc bias

* The sense gates and the load drains share OUTP and OUTN inside the cell, so no pin opens the loop.
* Two injections are used instead: a reference step at VCM2 gives the path from the cmfb2 output (cmc)
* to the output common mode, and a common-mode current at the outputs gives the path back to cmc.
* Their product is the loop gain. The reference step is a source in series with the bias cell's VCM2.
Vref vcm2 vcm2_bias dc 0 ac 1
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* first integrator held at the bias cell's VCM1
Rsp vcm1 inp 1meg
Rsn vcm1 inn 1meg
XC1a inp inn cap_cmim w=42.8u l=42.8u
XC1b inn inp cap_cmim w=42.8u l=42.8u
XCcmp inp 0 cap_cmim w=25.8u l=25.8u
XCcmn inn 0 cap_cmim w=25.8u l=25.8u
Cb1p inp 0 275f
Cb1n inn 0 275f

X1 vdda 0 inp inn outp outn vbn vbp vcm2 gm2

* second integrator and next-stage loads
XC2a outp outn cap_cmim w=18.3u l=18.3u
XC2b outn outp cap_cmim w=18.3u l=18.3u
Cb2p outp 0 50f
Cb2n outn 0 50f
Cdacp outp 0 20f
Cdacn outn 0 20f
Cwp outp 0 20f
Cwn outn 0 20f
X2 vdda 0 outp outn 0 0 bs dp dn comparator

* bias core operating point: without it the op fails at tt and ss_cold
.nodeset v(xbias.cgn)=0.33 v(xbias.cgp)=0.7 v(xbias.start)=0.006
.nodeset v(xbias.tp)=0.7 v(xbias.tx)=0.31 v(xbias.tstart)=0.004 v(vbn)=0.33
* the latch starts in one state, without which the operating point's search failed at ss_cold
.nodeset v(x2.q)=0 v(x2.qb)={vdd} v(x2.qi)=0 v(x2.l)=0 v(x2.lb)={vdd} v(x2.lf)=0 v(dp)=0 v(dn)={vdd} v(x2.pi)=0 v(x2.ni)={vdd}
.nodeset v(x2.qin)={vdd} v(x2.ln)={vdd} v(x2.lnb)=0 v(x2.lnf)={vdd}

.control
set num_threads=1
save outp outn x1.cmc
op
let vocm = (v(outp)+v(outn))/2
echo "vocm_v = $&vocm"

* forward path, cmc to output common mode
ac dec 20 1 10g
let forward = (v(outp)+v(outn))/2/v(x1.cmc)

* return path, output common mode to cmc
alter vref acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 1 10g
let back = v(x1.cmc)/((v(outp)+v(outn))/2)

let t = -ac1.forward*back
let tr = real(t)
let ti = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tr ti
.endc
.end
