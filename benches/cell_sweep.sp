gain cell under a static input offset
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias

* The limiter's extracted netlist is flat and holds no gain cell, so the
* schematic cell is read here at every run.
.include ../cells/fmfsk_gain_cell.sp
.include ../cells/fmfsk_pseudo_res.sp

* previous cell, as its output level with the offset across it
ecm cm 0 vcm 0 1
voffp inp cm dc 0 ac 0.5
voffn cm inn dc 0 ac 0.5

* cell under test, with no dc load on its input
x1 vdd 0 inp inn outp outn vbn vbp vpr sump sumn extp extn frontp frontn nextfrontp nextfrontn vdd fmfsk_gain_cell

* next cell, for its input capacitance, its dc load on this cell and its level
xdlp sump nextp taild 0 sg13_lv_nmos w=3u l=1u
xdln sumn nextn taild 0 sg13_lv_nmos w=3u l=1u
xtdl taild vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2
x2 vdd 0 outp outn afterp aftern vbn vbp vpr nextsump nextsumn nextp nextn nextfrontp nextfrontn afterfrontp afterfrontn vdd fmfsk_gain_cell
xprp afterp storedp vdd 0 vpr skp afterfrontp fmfsk_pseudo_res
xskp skp vpr 0 0 sg13_lv_nmos w=0.5u l=4u
xprn aftern storedn vdd 0 vpr skn afterfrontn fmfsk_pseudo_res
xskn skn vpr 0 0 sg13_lv_nmos w=0.5u l=4u
xcsp1 storedp 0 cap_cmim w=57.7u l=57.7u
xcsp2 storedp 0 cap_cmim w=57.7u l=57.7u
xcsn1 storedn 0 cap_cmim w=57.7u l=57.7u
xcsn2 storedn 0 cap_cmim w=57.7u l=57.7u

.nodeset v(extp)=0.7 v(extn)=0.7 v(nextp)=0.7 v(nextn)=0.7 v(storedp)=0.7 v(storedn)=0.7
.nodeset v(x1.lev)=0.6 v(x2.lev)=0.6

.control
let offsets = (vector(97) - 48) * 2.5m
let input_v = vector(97)
let output_v = vector(97)
let gain = vector(97)
let step = 0
while step < 97
  alter voffp dc = offsets[step] / 2
  alter voffn dc = offsets[step] / 2
  op
  let const.input_v[step] = v(inp) - v(inn)
  let const.output_v[step] = v(outp) - v(outn)
  ac lin 1 455k 455k
  let const.gain[step] = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let step = step + 1
end

* one table for the post script, on the offset as its scale
setplot new
let offset_v = const.offsets
let dc_in_v = const.input_v
let dc_out_v = const.output_v
let gain_455k = const.gain
setscale offset_v
set wr_singlescale
set wr_vecnames
wrdata cell_sweep dc_in_v dc_out_v gain_455k
.endc
.end
