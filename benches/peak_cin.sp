* Peak detector bench: input capacitance at 4 GHz
.include cells_and_corner.spice
.include @STDCELLS@

vsbias vddbias 0 {vdd}
vspeak vddpeak 0 {vdd}
xbufen vddbias 0 0 vddbias vddbias en sky130_fd_sc_hd__buf_2
xbias vddbias 0 en ibcp ibvco ibcml ibc2c ibpd ibreg bias_beta
vp p 0 dc 0.75 ac 1
vn n 0 dc 0.75
xpeak vddpeak 0 p n ibpd amp_hi peak_det

.options klu
.control
op
ac lin 1 4e9 4e9
let cin = imag(i(vp))/(2*pi*4e9)
print cin > peak_cin.txt
.endc
.end
