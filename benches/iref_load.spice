* Cell bias input load
* The diode sits over 8 kOhm, so the pin rests at VBE + 0.2 V with the 25 uA of IREF.
.subckt iref_load IN CVEE
XDIODE IN IN E 0 npn13G2 Nx=1
XDEGENERATION E CVEE 0 rppd w=1u l=30.68u m=1 b=0
.ends
