* short circuit: follower fixture and QTERM with the pad at VEE
.include $ROOT/benches/follower.spice
.options savecurrents
VCC VCC 0 {vdd}
XFOLLOW VCC 0 LINE follower_fixture q=0
XTERM LINE PAD VCC 0 QTERM
VSHORT PAD 0 0
.control
op
print i(vshort)
print @q.xfollow.xfollowa.qnpn13g2[ic] @q.xfollow.xfollowb.qnpn13g2[ic]
.endc
