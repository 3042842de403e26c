rppd thermal noise in .noise
vsource a 0 dc 0 ac 1
xr a b 0 rppd w=20e-6 l=3.58e-6
rprobe b 0 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(b) vsource lin 3 4e9 6e9
setplot noise1
wrdata rppd_noise.txt onoise_spectrum
.endc
.end
