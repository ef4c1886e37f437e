lnta noise with the notch tuned
* differential output current into a low impedance, as the mixer and TIA present it,
* read through a 1 ohm transresistance; the 100 ohm differential source is rsp plus rsn.

.param code=0 lbond=1.5n rbond=1.885

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vload vl 0 {vdd/2}
ibias vdd ib 50u

* balanced drive through noiseless ideal sources
vsig sig 0 dc 0 ac 1
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

xlnta vdd 0 inp inn outp outn xp xn ib vmid lnta

lbw xp bwl {lbond}
rbw bwl bwn {rbond}
cbw xp bwn 30f
cpadp xp 0 100f
cpadn bwn 0 100f
xbank vdd 0 bwn xn d0 d1 d2 d3 d4 d5 0 capbank

vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}

vop outp vl 0
von outn vl 0
hout od 0 poly(2) vop von 0 1 -1

.control
set num_threads=1

* notch code, least differential current at 3 GHz
set best = 1e30
set bestcode = -1
let c = 0
while c < 64
  alterparam code = $&c
  reset
  ac lin 1 3e9 3e9
  let idiff = mag(v(od))
  if idiff < $best
    set best = $&idiff
    set bestcode = $&c
  end
  destroy all
  let c = c + 1
end
if $bestcode < 0
  echo "no code found"
  quit 1
end
echo "lnta_noise_code = $bestcode"
alterparam code = $bestcode
reset

noise v(od) vsig lin 1 1e9 1e9 1
setplot noise1
* device groups
set pair = ( n.xlnta.xm1p.nsg13_lv_nmos n.xlnta.xm1n.nsg13_lv_nmos )
set cascode = ( n.xlnta.xm2p.nsg13_lv_nmos n.xlnta.xm2n.nsg13_lv_nmos )
set load = ( n.xlnta.xm3p.nsg13_lv_pmos n.xlnta.xm3n.nsg13_lv_pmos n.xlnta.xrlp.nr1 n.xlnta.xrln.nr1 )
set cmfb = ( n.xlnta.xmn1.nsg13_lv_nmos n.xlnta.xmn2.nsg13_lv_nmos n.xlnta.xmb3.nsg13_lv_nmos n.xlnta.xmpd.nsg13_lv_pmos n.xlnta.xrd.nr1 n.xlnta.xmpd2.nsg13_lv_pmos n.xlnta.xmls.nsg13_lv_nmos n.xlnta.xrls.nr1 n.xlnta.xrsp.nr1 n.xlnta.xrsn.nr1 )
set bondwire = ( rbw )
set source = ( rsp rsn )
set bank = ( n.xbank.xra0.nr1 n.xbank.xrb0.nr1 n.xbank.xmi0.nsg13_lv_nmos n.xbank.xmj0.nsg13_lv_pmos n.xbank.xmk0.nsg13_lv_nmos n.xbank.xml0.nsg13_lv_pmos n.xbank.xms0_0.nsg13_lv_nmos n.xbank.xrg0_0.nr1 n.xbank.xms0_1.nsg13_lv_nmos n.xbank.xrg0_1.nr1 n.xbank.xra1.nr1 n.xbank.xrb1.nr1 n.xbank.xmi1.nsg13_lv_nmos n.xbank.xmj1.nsg13_lv_pmos n.xbank.xmk1.nsg13_lv_nmos n.xbank.xml1.nsg13_lv_pmos n.xbank.xms1_0.nsg13_lv_nmos n.xbank.xrg1_0.nr1 n.xbank.xms1_1.nsg13_lv_nmos n.xbank.xrg1_1.nr1 n.xbank.xra2.nr1 n.xbank.xrb2.nr1 n.xbank.xmi2.nsg13_lv_nmos n.xbank.xmj2.nsg13_lv_pmos n.xbank.xmk2.nsg13_lv_nmos n.xbank.xml2.nsg13_lv_pmos n.xbank.xms2_0.nsg13_lv_nmos n.xbank.xrg2_0.nr1 n.xbank.xms2_1.nsg13_lv_nmos n.xbank.xrg2_1.nr1 n.xbank.xms2_2.nsg13_lv_nmos n.xbank.xrg2_2.nr1 n.xbank.xra3.nr1 n.xbank.xrb3.nr1 n.xbank.xmi3.nsg13_lv_nmos n.xbank.xmj3.nsg13_lv_pmos n.xbank.xmk3.nsg13_lv_nmos n.xbank.xml3.nsg13_lv_pmos n.xbank.xms3_0.nsg13_lv_nmos n.xbank.xrg3_0.nr1 n.xbank.xms3_1.nsg13_lv_nmos n.xbank.xrg3_1.nr1 n.xbank.xms3_2.nsg13_lv_nmos n.xbank.xrg3_2.nr1 n.xbank.xms3_3.nsg13_lv_nmos n.xbank.xrg3_3.nr1 n.xbank.xms3_4.nsg13_lv_nmos n.xbank.xrg3_4.nr1 n.xbank.xms3_5.nsg13_lv_nmos n.xbank.xrg3_5.nr1 n.xbank.xra4.nr1 n.xbank.xrb4.nr1 n.xbank.xmi4.nsg13_lv_nmos n.xbank.xmj4.nsg13_lv_pmos n.xbank.xmk4.nsg13_lv_nmos n.xbank.xml4.nsg13_lv_pmos n.xbank.xms4_0.nsg13_lv_nmos n.xbank.xrg4_0.nr1 n.xbank.xms4_1.nsg13_lv_nmos n.xbank.xrg4_1.nr1 n.xbank.xms4_2.nsg13_lv_nmos n.xbank.xrg4_2.nr1 n.xbank.xms4_3.nsg13_lv_nmos n.xbank.xrg4_3.nr1 n.xbank.xms4_4.nsg13_lv_nmos n.xbank.xrg4_4.nr1 n.xbank.xms4_5.nsg13_lv_nmos n.xbank.xrg4_5.nr1 n.xbank.xms4_6.nsg13_lv_nmos n.xbank.xrg4_6.nr1 n.xbank.xms4_7.nsg13_lv_nmos n.xbank.xrg4_7.nr1 n.xbank.xms4_8.nsg13_lv_nmos n.xbank.xrg4_8.nr1 n.xbank.xms4_9.nsg13_lv_nmos n.xbank.xrg4_9.nr1 n.xbank.xms4_10.nsg13_lv_nmos n.xbank.xrg4_10.nr1 n.xbank.xms4_11.nsg13_lv_nmos n.xbank.xrg4_11.nr1 n.xbank.xra5.nr1 n.xbank.xrb5.nr1 n.xbank.xmi5.nsg13_lv_nmos n.xbank.xmj5.nsg13_lv_pmos n.xbank.xmk5.nsg13_lv_nmos n.xbank.xml5.nsg13_lv_pmos n.xbank.xms5_0.nsg13_lv_nmos n.xbank.xrg5_0.nr1 n.xbank.xms5_1.nsg13_lv_nmos n.xbank.xrg5_1.nr1 n.xbank.xms5_2.nsg13_lv_nmos n.xbank.xrg5_2.nr1 n.xbank.xms5_3.nsg13_lv_nmos n.xbank.xrg5_3.nr1 n.xbank.xms5_4.nsg13_lv_nmos n.xbank.xrg5_4.nr1 n.xbank.xms5_5.nsg13_lv_nmos n.xbank.xrg5_5.nr1 n.xbank.xms5_6.nsg13_lv_nmos n.xbank.xrg5_6.nr1 n.xbank.xms5_7.nsg13_lv_nmos n.xbank.xrg5_7.nr1 n.xbank.xms5_8.nsg13_lv_nmos n.xbank.xrg5_8.nr1 n.xbank.xms5_9.nsg13_lv_nmos n.xbank.xrg5_9.nr1 n.xbank.xms5_10.nsg13_lv_nmos n.xbank.xrg5_10.nr1 n.xbank.xms5_11.nsg13_lv_nmos n.xbank.xrg5_11.nr1 n.xbank.xms5_12.nsg13_lv_nmos n.xbank.xrg5_12.nr1 n.xbank.xms5_13.nsg13_lv_nmos n.xbank.xrg5_13.nr1 n.xbank.xms5_14.nsg13_lv_nmos n.xbank.xrg5_14.nr1 n.xbank.xms5_15.nsg13_lv_nmos n.xbank.xrg5_15.nr1 n.xbank.xms5_16.nsg13_lv_nmos n.xbank.xrg5_16.nr1 n.xbank.xms5_17.nsg13_lv_nmos n.xbank.xrg5_17.nr1 n.xbank.xms5_18.nsg13_lv_nmos n.xbank.xrg5_18.nr1 n.xbank.xms5_19.nsg13_lv_nmos n.xbank.xrg5_19.nr1 n.xbank.xms5_20.nsg13_lv_nmos n.xbank.xrg5_20.nr1 n.xbank.xms5_21.nsg13_lv_nmos n.xbank.xrg5_21.nr1 n.xbank.xms5_22.nsg13_lv_nmos n.xbank.xrg5_22.nr1 n.xbank.xms5_23.nsg13_lv_nmos n.xbank.xrg5_23.nr1 n.xbank.xmci.nsg13_lv_nmos n.xbank.xmcj.nsg13_lv_pmos n.xbank.xmck.nsg13_lv_nmos n.xbank.xmcl.nsg13_lv_pmos n.xbank.xmca0.nsg13_lv_nmos n.xbank.xrca0.nr1 n.xbank.xmcb0.nsg13_lv_nmos n.xbank.xrcb0.nr1 n.xbank.xmca1.nsg13_lv_nmos n.xbank.xrca1.nr1 n.xbank.xmcb1.nsg13_lv_nmos n.xbank.xrcb1.nr1 n.xbank.xmca2.nsg13_lv_nmos n.xbank.xrca2.nr1 n.xbank.xmcb2.nsg13_lv_nmos n.xbank.xrcb2.nr1 n.xbank.xmca3.nsg13_lv_nmos n.xbank.xrca3.nr1 n.xbank.xmcb3.nsg13_lv_nmos n.xbank.xrcb3.nr1 n.xbank.xmca4.nsg13_lv_nmos n.xbank.xrca4.nr1 n.xbank.xmcb4.nsg13_lv_nmos n.xbank.xrcb4.nr1 n.xbank.xmca5.nsg13_lv_nmos n.xbank.xrca5.nr1 n.xbank.xmcb5.nsg13_lv_nmos n.xbank.xrcb5.nr1 )
let n_pair = 0
foreach dev $pair
  let n_pair = n_pair + onoise_$dev^2
end
let n_cascode = 0
foreach dev $cascode
  let n_cascode = n_cascode + onoise_$dev^2
end
let n_load = 0
foreach dev $load
  let n_load = n_load + onoise_$dev^2
end
let n_cmfb = 0
foreach dev $cmfb
  let n_cmfb = n_cmfb + onoise_$dev^2
end
let n_bondwire = 0
foreach dev $bondwire
  let n_bondwire = n_bondwire + onoise_$dev^2
end
let n_source = 0
foreach dev $source
  let n_source = n_source + onoise_$dev^2
end
let n_bank = 0
foreach dev $bank
  let n_bank = n_bank + onoise_$dev^2
end
let n_total = onoise_spectrum^2
let lnta_nf_db = 10*log10(n_total/n_source)
echo "lnta_nf_db = $&lnta_nf_db"
let share_pair_pct = 100*n_pair/n_total
let share_cascode_pct = 100*n_cascode/n_total
let share_load_pct = 100*n_load/n_total
let share_bondwire_pct = 100*n_bondwire/n_total
let share_cmfb_pct = 100*n_cmfb/n_total
let share_bank_pct = 100*n_bank/n_total
let share_source_pct = 100*n_source/n_total
echo "lnta_share_pair_pct = $&share_pair_pct"
echo "lnta_share_cascode_pct = $&share_cascode_pct"
echo "lnta_share_load_pct = $&share_load_pct"
echo "lnta_share_bondwire_pct = $&share_bondwire_pct"
echo "lnta_share_cmfb_pct = $&share_cmfb_pct"
echo "lnta_share_bank_pct = $&share_bank_pct"
echo "lnta_share_source_pct = $&share_source_pct"
let share_other_pct = 100 - share_pair_pct - share_cascode_pct - share_load_pct - share_cmfb_pct - share_bondwire_pct - share_bank_pct - share_source_pct
echo "lnta_share_other_pct = $&share_other_pct"

* rppd must make noise, or the load share reads low
let rload_noise = onoise_n.xlnta.xrlp.nr1
if rload_noise < 1e-30
  echo "rppd gives no noise"
  quit 1
end
let rload_pct = 100*rload_noise^2/n_total
echo "lnta_share_rload_pct = $&rload_pct"
let fpair = n_pair/n_source
let fcascode = n_cascode/n_source
let fload = n_load/n_source
let fbank = n_bank/n_source
let fbond = n_bondwire/n_source
echo "lnta_f1_pair = $&fpair"
echo "lnta_f1_cascode = $&fcascode"
echo "lnta_f1_load = $&fload"
echo "lnta_f1_bank = $&fbank"
echo "lnta_f1_bondwire = $&fbond"
.endc

.end
