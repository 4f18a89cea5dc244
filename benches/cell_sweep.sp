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

x1 vdd 0 inp inn outp outn vbn vbp vpr fmfsk_gain_cell

* next cell, for its input capacitance and its load at dc
x2 vdd 0 outp outn nextp nextn vbn vbp vpr fmfsk_gain_cell

.nodeset v(x1.extp)=0.7 v(x1.extn)=0.7 v(x2.extp)=0.7 v(x2.extn)=0.7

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
