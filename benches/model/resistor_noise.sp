anotherm model, thermal noise of a lone rppd and rsil segment of the cores

.include header.spice

* 1 uA into each resistor gives its value in MV
ippd 0 nppd dc 1u ac 1
xppd nppd 0 0 rppd w=0.5u l=94u b=0
isil 0 nsil dc 1u ac 1
xsil nsil 0 0 rsil w=0.5u l=70.85u b=0

.control
set num_threads=1
op
let r_ppd = v(nppd) / 1u
let r_sil = v(nsil) / 1u
print r_ppd r_sil
noise v(nppd) ippd lin 2 1k 2k
setplot previous
wrdata noise_ppd.txt onoise_spectrum
noise v(nsil) isil lin 2 1k 2k
setplot previous
wrdata noise_sil.txt onoise_spectrum
.endc
.end
