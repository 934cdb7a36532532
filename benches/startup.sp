startup release of the bias tile from power-down, at full scale

* until dac10 exists the matrix's tails are held as in the sources bench, at the tail
* voltage of a cell16 reference on the same bias
Vdda vdda 0 {vdd}
Vss vss 0 0
Vpd pd 0 dc 0 pwl(0 0 1n {vdd} 1u {vdd} 1.001u 0)
Iref 0 iref dc 20u ac 0

* the tile draws from its own source, so that its current shows the aid window
Vtile vtile 0 {vdd}
Xbias iref pd vbias vcas vtile 0 bias_tile

* tail reference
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

* Newton from 0 V puts every unit's gate fully on and, in 22 of the sources bench's 120 samples,
* cycles without converging; starting the tile's outputs near their bias point avoids that
.nodeset v(vbias)=0.98 v(vcas)=0.19 v(iref)=1.29

.control
option reltol=1e-4 method=gear

* bias point, and the full-scale current that the transient must settle to
op
rusage time totiter
let ifs = i(etu0) + i(etu1) + i(etu2) + i(etu3) + i(etu4) + i(etu5) + i(etu6) + i(etu7) + i(etu8) + i(etu9)
let ifs = ifs + i(etu10) + i(etu11) + i(etu12) + i(etu13) + i(etu14) + i(etu15) + i(etu16) + i(etu17) + i(etu18) + i(etu19)
let ifs = ifs + i(etu20) + i(etu21) + i(etu22) + i(etu23) + i(etu24) + i(etu25) + i(etu26) + i(etu27) + i(etu28) + i(etu29)
let ifs = ifs + i(etu30) + i(etu31) + i(etu32) + i(etu33) + i(etu34) + i(etu35) + i(etu36) + i(etu37) + i(etu38) + i(etu39)
let ifs = ifs + i(etu40) + i(etu41) + i(etu42) + i(etu43) + i(etu44) + i(etu45) + i(etu46) + i(etu47) + i(etu48) + i(etu49)
let ifs = ifs + i(etu50) + i(etu51) + i(etu52) + i(etu53) + i(etu54) + i(etu55) + i(etu56) + i(etu57) + i(etu58) + i(etu59)
let ifs = ifs + i(etu60) + i(etu61) + i(etu62) + i(etb0) + i(etb1) + i(etb2) + i(etb3)
setplot new
let index = vector(1)
setscale index
let final = op1.ifs
wrdata final.txt final
setplot op1
let vbias_v = v(vbias)
set vbias_v = "$&vbias_v"
let vdda_v = v(vdda)
set vdda_v = "$&vdda_v"
let tail_v = v(tailref)
set tail_v = "$&tail_v"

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

* release from power-down; PD rises during the first ns, so the transient starts from the
* running point, because Newton finds no power-down point at ss_cold, where the held tails
* float with every unit off
tran 100n 6.5u
let ifs = i(etu0) + i(etu1) + i(etu2) + i(etu3) + i(etu4) + i(etu5) + i(etu6) + i(etu7) + i(etu8) + i(etu9)
let ifs = ifs + i(etu10) + i(etu11) + i(etu12) + i(etu13) + i(etu14) + i(etu15) + i(etu16) + i(etu17) + i(etu18) + i(etu19)
let ifs = ifs + i(etu20) + i(etu21) + i(etu22) + i(etu23) + i(etu24) + i(etu25) + i(etu26) + i(etu27) + i(etu28) + i(etu29)
let ifs = ifs + i(etu30) + i(etu31) + i(etu32) + i(etu33) + i(etu34) + i(etu35) + i(etu36) + i(etu37) + i(etu38) + i(etu39)
let ifs = ifs + i(etu40) + i(etu41) + i(etu42) + i(etu43) + i(etu44) + i(etu45) + i(etu46) + i(etu47) + i(etu48) + i(etu49)
let ifs = ifs + i(etu50) + i(etu51) + i(etu52) + i(etu53) + i(etu54) + i(etu55) + i(etu56) + i(etu57) + i(etu58) + i(etu59)
let ifs = ifs + i(etu60) + i(etu61) + i(etu62) + i(etb0) + i(etb1) + i(etb2) + i(etb3)
let itile = -i(vtile)
wrdata startup.txt ifs itile
meas tran iref_pd_max_v max v(iref) from=0.1u to=0.99u
print iref_pd_max_v
* run cost for characterisation/bench_cost.py
rusage netloadtime netpreptime netparsetime time totiter trantime tranpoints
.endc

.end
