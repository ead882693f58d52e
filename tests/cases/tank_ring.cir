* Ideal LC tank ringing from an initial charge, generates tank_ring.txt
* f0 = 1/(2 pi sqrt(1n * 253.302959f)) = 10.000 GHz
L1 top 0 1n
C1 top 0 253.302959f
.ic v(top)=0.1
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 2.8n 0 0.5p uic
wrdata tank_ring.txt v(top)
.endc
.end
