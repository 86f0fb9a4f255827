anotherm model, thermal noise of a lone rhigh and rsil segment of the cores

.include header.spice

* 1 uA into each resistor gives its value in MV
ihigh 0 nhigh dc 1u ac 1
xhigh nhigh 0 0 rhigh w=0.5u l=4.15u b=0
isil 0 nsil dc 1u ac 1
xsil nsil 0 0 rsil w=0.5u l=70.85u b=0

.control
set num_threads=1
op
let r_high = v(nhigh) / 1u
let r_sil = v(nsil) / 1u
print r_high r_sil
noise v(nhigh) ihigh lin 2 1k 2k
setplot previous
wrdata noise_high.txt onoise_spectrum
noise v(nsil) isil lin 2 1k 2k
setplot previous
wrdata noise_sil.txt onoise_spectrum
.endc
.end
