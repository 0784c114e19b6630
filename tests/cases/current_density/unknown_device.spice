* QTERM with a device the check has no rule for
.subckt QTERM FOLLOWER PAD VCC VEE
X0 FOLLOWER PAD VEE rppd l=2.25u w=16u b=0
X1 PAD VEE VEE rhigh l=2u w=1u b=0
.ends QTERM
