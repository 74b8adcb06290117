Series RL for the datasheet's load reader
* 100 ohm in series with 20 nH, written as the load testbench writes its Zin, so the reader
* must give 20 nH and Q = 2 pi 500 MHz 20 nH / 100 ohm = 0.628 at 500 MHz.
iprobe 0 z dc 0 ac 1
r1 z a 100
l1 a 0 20n
.control
ac dec 50 1e7 2e10
let zin = v(z)
write $inputdir/load.raw zin
.endc
.end
