sources cell currents of the extracted matrix from its one VDDA pin

* supply at the one pin
Vdda vdda 0 {vdd}
Vss vss 0 0

* the bias tile on an ideal 20 uA reference
Vpd pd 0 0
Iref 0 iref dc 20u ac 0
Xbias iref pd vbias vcas vdda 0 bias_tile

* tail reference: cell16 at full scale, on the same vbias
Xref1 vdda vbias tailref vdda unit_source
Xref2 vdda vbias tailref vdda unit_source
Xref3 vdda vbias tailref vdda unit_source
Xref4 vdda vbias tailref vdda unit_source
Xref5 vdda vbias tailref vdda unit_source
Xref6 vdda vbias tailref vdda unit_source
Xref7 vdda vbias tailref vdda unit_source
Xref8 vdda vbias tailref vdda unit_source
Xref9 vdda vbias tailref vdda unit_source
Xref10 vdda vbias tailref vdda unit_source
Xref11 vdda vbias tailref vdda unit_source
Xref12 vdda vbias tailref vdda unit_source
Xref13 vdda vbias tailref vdda unit_source
Xref14 vdda vbias tailref vdda unit_source
Xref15 vdda vbias tailref vdda unit_source
Xref16 vdda vbias tailref vdda unit_source
Xpair tailref 0 vdda vcas outp outn switch_pair_16
Voutp outp 0 0.51
Voutn outn 0 0.51

* the matrix, every tail held at the reference's tail voltage
Xdut vdda vbias vss tu0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tu16 tu17
+ tu18 tu19 tu20 tu21 tu22 tu23 tu24 tu25 tu26 tu27 tu28 tu29 tu30 tu31 tu32 tu33 tu34 tu35 tu36
+ tu37 tu38 tu39 tu40 tu41 tu42 tu43 tu44 tu45 tu46 tu47 tu48 tu49 tu50 tu51 tu52 tu53 tu54 tu55
+ tu56 tu57 tu58 tu59 tu60 tu61 tu62 tb0 tb1 tb2 tb3 dac10_sources
Etu0 tu0 0 tailref 0 1
Etu1 tu1 0 tailref 0 1
Etu2 tu2 0 tailref 0 1
Etu3 tu3 0 tailref 0 1
Etu4 tu4 0 tailref 0 1
Etu5 tu5 0 tailref 0 1
Etu6 tu6 0 tailref 0 1
Etu7 tu7 0 tailref 0 1
Etu8 tu8 0 tailref 0 1
Etu9 tu9 0 tailref 0 1
Etu10 tu10 0 tailref 0 1
Etu11 tu11 0 tailref 0 1
Etu12 tu12 0 tailref 0 1
Etu13 tu13 0 tailref 0 1
Etu14 tu14 0 tailref 0 1
Etu15 tu15 0 tailref 0 1
Etu16 tu16 0 tailref 0 1
Etu17 tu17 0 tailref 0 1
Etu18 tu18 0 tailref 0 1
Etu19 tu19 0 tailref 0 1
Etu20 tu20 0 tailref 0 1
Etu21 tu21 0 tailref 0 1
Etu22 tu22 0 tailref 0 1
Etu23 tu23 0 tailref 0 1
Etu24 tu24 0 tailref 0 1
Etu25 tu25 0 tailref 0 1
Etu26 tu26 0 tailref 0 1
Etu27 tu27 0 tailref 0 1
Etu28 tu28 0 tailref 0 1
Etu29 tu29 0 tailref 0 1
Etu30 tu30 0 tailref 0 1
Etu31 tu31 0 tailref 0 1
Etu32 tu32 0 tailref 0 1
Etu33 tu33 0 tailref 0 1
Etu34 tu34 0 tailref 0 1
Etu35 tu35 0 tailref 0 1
Etu36 tu36 0 tailref 0 1
Etu37 tu37 0 tailref 0 1
Etu38 tu38 0 tailref 0 1
Etu39 tu39 0 tailref 0 1
Etu40 tu40 0 tailref 0 1
Etu41 tu41 0 tailref 0 1
Etu42 tu42 0 tailref 0 1
Etu43 tu43 0 tailref 0 1
Etu44 tu44 0 tailref 0 1
Etu45 tu45 0 tailref 0 1
Etu46 tu46 0 tailref 0 1
Etu47 tu47 0 tailref 0 1
Etu48 tu48 0 tailref 0 1
Etu49 tu49 0 tailref 0 1
Etu50 tu50 0 tailref 0 1
Etu51 tu51 0 tailref 0 1
Etu52 tu52 0 tailref 0 1
Etu53 tu53 0 tailref 0 1
Etu54 tu54 0 tailref 0 1
Etu55 tu55 0 tailref 0 1
Etu56 tu56 0 tailref 0 1
Etu57 tu57 0 tailref 0 1
Etu58 tu58 0 tailref 0 1
Etu59 tu59 0 tailref 0 1
Etu60 tu60 0 tailref 0 1
Etu61 tu61 0 tailref 0 1
Etu62 tu62 0 tailref 0 1
Etb0 tb0 0 tailref 0 1
Etb1 tb1 0 tailref 0 1
Etb2 tb2 0 tailref 0 1
Etb3 tb3 0 tailref 0 1

* one unit's gate and one mos_decap for their capacitance; the deck sets their bias
* after the operating point
Vgate gate 0 dc 1 ac 0
Vgatedrain gatedrain 0 dc 1.5
Xgate vdda gate gatedrain vdda unit_source
Vcap captop 0 dc 1 ac 0
Xcap captop vdda mos_decap

* 1 in mismatch samples, whose runs leave the corner figures out
Vsample sample 0 {MC_MM_SWITCH}

* Newton from 0 V puts every unit's gate fully on and, in 22 of the 120 mismatch samples,
* cycles without converging; starting the tile's outputs near their bias point avoids that
.nodeset v(vbias)=0.98 v(vcas)=0.19 v(iref)=1.29

.control
op
rusage time totiter

* cell currents in sequence order, unary then binary, for the post script
let cells = vector(67)
let cells[0] = i(etu0)
let cells[1] = i(etu1)
let cells[2] = i(etu2)
let cells[3] = i(etu3)
let cells[4] = i(etu4)
let cells[5] = i(etu5)
let cells[6] = i(etu6)
let cells[7] = i(etu7)
let cells[8] = i(etu8)
let cells[9] = i(etu9)
let cells[10] = i(etu10)
let cells[11] = i(etu11)
let cells[12] = i(etu12)
let cells[13] = i(etu13)
let cells[14] = i(etu14)
let cells[15] = i(etu15)
let cells[16] = i(etu16)
let cells[17] = i(etu17)
let cells[18] = i(etu18)
let cells[19] = i(etu19)
let cells[20] = i(etu20)
let cells[21] = i(etu21)
let cells[22] = i(etu22)
let cells[23] = i(etu23)
let cells[24] = i(etu24)
let cells[25] = i(etu25)
let cells[26] = i(etu26)
let cells[27] = i(etu27)
let cells[28] = i(etu28)
let cells[29] = i(etu29)
let cells[30] = i(etu30)
let cells[31] = i(etu31)
let cells[32] = i(etu32)
let cells[33] = i(etu33)
let cells[34] = i(etu34)
let cells[35] = i(etu35)
let cells[36] = i(etu36)
let cells[37] = i(etu37)
let cells[38] = i(etu38)
let cells[39] = i(etu39)
let cells[40] = i(etu40)
let cells[41] = i(etu41)
let cells[42] = i(etu42)
let cells[43] = i(etu43)
let cells[44] = i(etu44)
let cells[45] = i(etu45)
let cells[46] = i(etu46)
let cells[47] = i(etu47)
let cells[48] = i(etu48)
let cells[49] = i(etu49)
let cells[50] = i(etu50)
let cells[51] = i(etu51)
let cells[52] = i(etu52)
let cells[53] = i(etu53)
let cells[54] = i(etu54)
let cells[55] = i(etu55)
let cells[56] = i(etu56)
let cells[57] = i(etu57)
let cells[58] = i(etu58)
let cells[59] = i(etu59)
let cells[60] = i(etu60)
let cells[61] = i(etu61)
let cells[62] = i(etu62)
let cells[63] = i(etb0)
let cells[64] = i(etb1)
let cells[65] = i(etb2)
let cells[66] = i(etb3)

* wrdata writes a vector against its plot's scale, so the currents move to a plot of 67 points
setplot new
let index = vector(67)
setscale index
let cells = op1.cells
wrdata cells.txt cells
setplot op1

* the reference cell against the mean unary cell of the matrix
let reference_ua = i(voutp)*1e6
let unary_ua = mean(cells[0,62])*1e6
let reference_ratio = unary_ua/reference_ua
let tail_v = v(tailref)
print reference_ua unary_ua reference_ratio tail_v
let vbias_v = v(vbias)
set vbias_v = "$&vbias_v"
let vdda_v = v(vdda)
set vdda_v = "$&vdda_v"
set tail_v = "$&tail_v"

* the VBIAS corner is judged on the matched runs only, so the samples stop here
let sample = v(sample)
if sample < 0.5
  * gate loads at 100 kHz, the replica's gm and the VBIAS corner, in one sweep
  alter vgate dc = $vbias_v
  alter vgatedrain dc = $tail_v
  alter vcap dc = $vbias_v
  alter @vgate[acmag] = 1
  alter @vcap[acmag] = 1
  alter @iref[acmag] = 1
  ac dec 5 1k 10meg
  let at = 10
  let c_unit = abs(imag(i(vgate)[at]))/(2*pi*real(frequency[at]))
  set c_unit = "$&c_unit"
  let c_decap = abs(imag(i(vcap)[at]))/(2*pi*real(frequency[at]))
  set c_decap = "$&c_decap"
  let response = abs(v(vbias))
  * composite transconductance of the replica, from the response to IREF at 1 kHz; a
  * dc sweep of IREF +-1 % read the same 26.559 uS at tt
  let gm = 1/response[0]
  set gm = "$&gm"
  let half = response[0]/sqrt(2)
  meas ac corner_hz when response=half fall=1
  set corner_hz = "$&corner_hz"

  setplot new
  let index = vector(7)
  setscale index
  let probe = vector(7)
  let probe[0] = $gm
  let probe[1] = $c_unit
  let probe[2] = $c_decap
  let probe[3] = $corner_hz
  let probe[4] = $vbias_v
  let probe[5] = $vdda_v
  let probe[6] = 20e-6
  wrdata vbias.txt probe
  let vbias_corner_khz = $corner_hz/1e3
  print vbias_corner_khz
end
* run cost for characterisation/bench_cost.py
rusage netloadtime netpreptime netparsetime time totiter trantime tranpoints
.endc

.end
