* tail_mirror: a resistor-biased diode mirrored 1:50 into VGM, raw file written by the test that runs it
* The models are ngspice's own level 1, so the deck runs without the PDK.

.model nbias nmos level=1 vto=0.3 kp=200u lambda=0.05 kf=1e-25 af=1

.subckt toy_tail VDD VSS VGM
RB VDD ND 20k
MD ND ND VSS VSS nbias w=1u l=1u
MT VGM ND VSS VSS nbias w=50u l=1u
.ends toy_tail

Vdd vdd 0 dc 1.0
xtail vdd 0 vgm toy_tail
Vhold vgm 0 dc 0.5
Bsense sense 0 V = i(Vhold)
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

.control
set filetype=ascii
noise v(sense) vnoise_in dec 10 1e3 1e9 1
setplot noise1
write tail_mirror_noise.raw
.endc
.end
