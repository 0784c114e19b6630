* qterm: source impedance of the follower and QTERM seen from the pad

.include $ROOT/benches/follower.spice

VCC VCC 0 {vdd}
VEE VEE 0 0
XFOLLOWER VCC VEE OUT follower_fixture
XDUT OUT PAD VCC VEE QTERM

* Drive the pad with a unit AC current, so v(pad) reads in Ohm
IPAD 0 PAD DC 0 AC 1

* Judge both ends of the band up to the Nyquist rate of 2.5 Gbaud
.control
ac dec 40 10meg 1.25g
meas ac zout_low MIN v(pad)
meas ac zout_high MAX v(pad)
echo zout_ohm = $&zout_low
echo zout_ohm = $&zout_high
.endc
.end
