RLC networks for the measurement tests

* Band-pass tank with two tones
ibp_if 0 in_bp dc 0 ac 1 sin(0 1u 10.7meg)
ibp_image 0 in_bp dc 0 sin(0 1u 12.84meg)
vin_bp in_bp bp 0
lbp bp 0 1u
cbp bp 0 221.2p
rbp bp out_bp 268.9
vout_bp out_bp 0 0

* Band-reject trap
ibr 0 br dc 0 ac 1
rbr br out_br 300
vout_br out_br 0 0
lbr br trap_l 1u
cbr trap_l trap_r 221.2p
rtrap trap_r 0 3

* Fundamental and third harmonic
ith1 0 th sin(0 1m 1meg)
ith3 0 th sin(0 20u 3meg)
rth th 0 1k

* Bias step into RC
iset 0 bias pwl(0 0 1u 0 1.001u 1m)
rset bias 0 1k
cset bias 0 200p

* Tone switched on into a second tank
iton 0 tank dc 0 sin(0 1u 10.7meg 1u)
lton tank 0 1u
cton tank 0 221.2p
rton tank out_tone 268.9
vout_tone out_tone 0 0

.control
set num_threads=1
ac dec 100 1meg 100meg
wrdata bp.txt i(vout_bp)
ac dec 1000 5meg 25meg
wrdata br.txt i(vout_br)
tran 1n 4u 0 1n
wrdata function.txt i(vin_bp) i(vout_bp)
wrdata thd.txt v(th)
wrdata settle.txt v(bias)
wrdata settle_tone.txt i(vout_tone)
.endc
.end
