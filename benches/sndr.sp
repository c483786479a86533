track-and-hold sndr, 64 held samples of a sine in bin 3
.param samples=64 bin=3 track=1u hold=10u
.param period={track+hold} frequency={bin/(samples*period)}
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 pulse({vdd} 0 {track} 0.1n 0.1n {hold-0.1n} {period})
vin in 0 sin({vdd/2} {vdd/4} {frequency})
xdut in out clk agnd vdd vss th_tswitch
* sparse solver, about three times faster on the rc extraction
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 704.05u 0 20n
wrdata sndr.data v(clk) v(in) v(out)
.endc
.end
