Goalder model: gd_fvf error VC - VREF with the network and its range current as load

.include $ROOT/benches/trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* HIGH RANGE
vddh vddh 0 {vdd}
venh enh 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renh enh en_h 1k
vrefh refh 0 {vref}
rrefh refh vrefh 10k
xbiash vddh 0 en_h pbh nbh pcash okh gd_bias
xfvfh vddh 0 en_h vrefh vch vch pbh nbh gd_fvf
xneth 0 vch bh ch ah t0h t1h t2h t3h t4h t5h t6h gd_tnet
xtrimh vddh 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ah t0h t1h t2h t3h t4h t5h t6h gd_trim
ipassh vddh bh {i_hi}

* LOW RANGE
vddl vddl 0 {vdd}
venl enl 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renl enl en_l 1k
vrefl refl 0 {vref}
rrefl refl vrefl 10k
xbiasl vddl 0 en_l pbl nbl pcasl okl gd_bias
xfvfl vddl 0 en_l vrefl vcl vcl pbl nbl gd_fvf
xnetl 0 vcl bl cl al t0l t1l t2l t3l t4l t5l t6l gd_tnet
xtriml vddl 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 al t0l t1l t2l t3l t4l t5l t6l gd_trim
ipassl vddl cl {i_lo}

.options method=gear
.control
save v(vch) v(vrefh) v(vcl) v(vrefl) v(pcash)
tran 5n 3u 0 10n
let diff_h = v(vch) - v(vrefh)
let diff_l = v(vcl) - v(vrefl)
meas tran eh avg diff_h from=2.5u to=3u
meas tran el avg diff_l from=2.5u to=3u
meas tran pc avg v(pcash) from=2.5u to=3u
echo fvf_err_hi_v = $&eh
echo fvf_err_lo_v = $&el
echo pcas_v = $&pc
.endc
.end
