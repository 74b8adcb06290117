Series RLC for the load measurement
* 50 ohm in series with 2 nH and a 10 pF capacitor, so Zin is inductive above 1.13 GHz
* and capacitive below it. The test reads Zin = v(z) for a 1 A AC current.
iprobe 0 z dc 0 ac 1
r1 z a 50
l1 a b 2n
c1 b 0 10p
.control
ac dec 50 1e8 1e10
write $inputdir/rlc.raw v(z)
.endc
.end
