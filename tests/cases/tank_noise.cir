* Resistor-only R || L || C tank, generates tank_noise.txt and tank_ac.txt
* Rp = 1 kohm and f0 = 10 GHz at 27 C
* I1 injects 1 A, so v(top) in the ac run is the tank impedance
I1 0 top dc 0 ac 1
R1 top 0 1k
L1 top 0 1n
C1 top 0 253.302959f
.temp 27
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(top) I1 lin 201 9.9g 10.1g
setplot noise1
wrdata tank_noise.txt onoise_spectrum
ac lin 21 9g 11g
wrdata tank_ac.txt v(top) mag(v(top))
.endc
.end
