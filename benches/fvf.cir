gd_fvf alone: VC minus VREF with the network as its load in both ranges

.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* HIGH RANGE: PASS CURRENT INTO B
vddh vddh 0 {vdd}
venh enh 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renh enh en_h 1k
vrefh refh 0 0.4
rrefh refh vrefh 10k
xbiash vddh 0 en_h pbh nbh pcash okh gd_bias
xfvfh vddh 0 en_h vrefh vch vch pbh nbh gd_fvf
xneth 0 vch bh ch ah t0h t1h t2h t3h t4h t5h t6h gd_tnet
xtrimh vddh 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ah t0h t1h t2h t3h t4h t5h t6h gd_trim
ipassh vddh bh 12.01u

* LOW RANGE: PASS CURRENT INTO C
vddl vddl 0 {vdd}
venl enl 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renl enl en_l 1k
vrefl refl 0 0.4
rrefl refl vrefl 10k
xbiasl vddl 0 en_l pbl nbl pcasl okl gd_bias
xfvfl vddl 0 en_l vrefl vcl vcl pbl nbl gd_fvf
xnetl 0 vcl bl cl al t0l t1l t2l t3l t4l t5l t6l gd_tnet
xtriml vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 al t0l t1l t2l t3l t4l t5l t6l gd_trim
ipassl vddl cl 2.059u

.options method=gear
.control
save v(vch) v(vrefh) v(vcl) v(vrefl)
tran 5n 3u 0 10n
let diff_h = v(vch) - v(vrefh)
let diff_l = v(vcl) - v(vrefl)
meas tran eh avg diff_h from=2.5u to=3u
meas tran el avg diff_l from=2.5u to=3u
let vc_vref_hi = eh * 1e3
let vc_vref_lo = el * 1e3
echo vc_vref_hi_mv = $&vc_vref_hi
echo vc_vref_lo_mv = $&vc_vref_lo
let vc_shift = vc_vref_lo - vc_vref_hi
echo vc_shift_mv = $&vc_shift
.endc
.end
