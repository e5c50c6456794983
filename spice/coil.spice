* centre-tapped coil, lumped pi model
* This is a model, not a kit device: the PDK has no inductor model. Each half
* is a series L and R with shunt substrate capacitance at its ends.
.subckt coil p n ct vss
.param ldiff=2.0n k=0.5 q=10 f0=6.4g csub=25f
.param lhalf='ldiff/(2*(1+k))'
.param rhalf='2*3.14159265*f0*ldiff/(2*q)'

* The kit files on this machine give no temperature coefficient for
* TopMetal2, so the series resistance takes that of bulk aluminium, 3.9e-3/K
* about 27 C. Q is 10 at 27 C, about 13.5 at -40 C and 7.2 at 125 C.
.param tcmetal=3.9e-3

lp p ap 'lhalf'
rp ap ct 'rhalf' tc1='tcmetal'

rn ct an 'rhalf' tc1='tcmetal'
ln an n 'lhalf'

* the halves are wound in series, so their flux adds for the differential mode
kpn lp ln 'k'

cp p vss 'csub'
cn n vss 'csub'
cct ct vss 'csub'
.ends coil
