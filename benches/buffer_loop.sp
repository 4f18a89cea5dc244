buffer loop gain and filter corner with the rated load
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias

* detector at its centre level behind its own 60 kohm load
vdet det 0 0.3
xrdet det pdp 0 rppd w=0.5u l=117.6u

* buffer with the loop opened for ac at the inverting input
* lbreak closes the loop at dc and cinject drives the inverting input alone
* above a few hertz.
xlp 0 pdp lp fmfsk_lowpass
xwlp lp 0 cparasitic c=5f
xbuf vdd 0 lp fb out vbp fmfsk_buffer
lbreak out fb 1e9
cinject fb probe 1
vprobe probe 0 dc 0 ac 1
cload out 0 10p
rload out 0 1meg
xwout out 0 cparasitic c=5f

* whole filter for the corner frequency
vdet2 det2 0 dc 0.3 ac 0
xrdet2 det2 pdp2 0 rppd w=0.5u l=117.6u
xfilt vdd 0 pdp2 dout vbp fmfsk_filter
cload2 dout 0 10p
rload2 dout 0 1meg
xwdout dout 0 cparasitic c=5f

.control
ac dec 40 10 100meg
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase when loop_db=0
let phase_margin_deg = 180 + phase_at_ugf
let ugf_khz = ugf/1e3
print phase_margin_deg ugf_khz

alter @vprobe[acmag]=0
alter @vdet2[acmag]=1
ac dec 100 100 1meg
let response_db = db(v(dout)/v(dout)[0])
meas ac corner when response_db=-3.0103
let corner_khz = corner/1e3
print corner_khz
.endc
.end
