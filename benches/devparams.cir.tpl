* devparams bench: one sg13_lv inverter's devices, for the jitter model
* corner {corner}  VDD={vdd} V  T={temp} C   wn={wn} wp={wp} l={l}
{lib}
.temp {temp}
.param vdd={vdd}
.option savecurrents

* --- saturated devices at |Vgs|=|Vds|=VDD (Idsat) and |Vds|=VDD/2 (for Ieff)
Vdd vdd 0 {{vdd}}
Vh  vh  0 {{vdd/2}}
XN1 vdd vdd 0   0   sg13_lv_nmos w={wn}u l={l}u ng=1
XN2 vh  vdd 0   0   sg13_lv_nmos w={wn}u l={l}u ng=1
XP1 0   0   vdd vdd sg13_lv_pmos w={wp}u l={l}u ng=1
XP2 vh  0   vdd vdd sg13_lv_pmos w={wp}u l={l}u ng=1

* --- noise devices: gate at mid-rail, drain at the far rail, i.e.
*     |Vgs| = VDD/2, |Vds| = VDD (saturated): XN3's drain dn is tied to vdd
*     and XP3's drain dp to 0 through the 0 V ammeters Vmn, Vmp; their
*     drain-current noise is read through a CCVS (1 V/A)
Vgn gn 0 {{vdd/2}} ac 1
Vmn vdd dn 0
XN3 dn gn 0 0 sg13_lv_nmos w={wn}u l={l}u ng=1
Hn  on 0 Vmn 1
Rn  on 0 1e12
Vgp gp 0 {{vdd/2}} ac 1
Vmp dp 0 0
XP3 dp gp vdd vdd sg13_lv_pmos w={wp}u l={l}u ng=1
Hp  op 0 Vmp 1
Rp  op 0 1e12

* --- a {nring}-stage ring of the same inverters, for t_d (kicked by .ic)
.subckt inv a y vdd
XMN y a 0   0   sg13_lv_nmos w={wn}u l={l}u ng=1
XMP y a vdd vdd sg13_lv_pmos w={wp}u l={l}u ng=1
.ends
Vring vr 0 {{vdd}}
{ring}
{ic}

.control
op
print @n.xn1.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[vth]
print @n.xp1.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[vth]
print @n.xn3.nsg13_lv_nmos[gm] @n.xp3.nsg13_lv_pmos[gm]
print @n.xn3.nsg13_lv_nmos[cgg] @n.xp3.nsg13_lv_pmos[cgg]
noise v(on) Vgn dec 10 1e3 1e10
setplot noise1
let sn_white = vecmin(onoise_spectrum)^2
let sn_1k = onoise_spectrum[0]^2
print sn_white sn_1k
setplot const
noise v(op) Vgp dec 10 1e3 1e10
setplot noise3
let sp_white = vecmin(onoise_spectrum)^2
let sp_1k = onoise_spectrum[0]^2
print sp_white sp_1k
setplot const
tran {tstep}n {tstop}n uic
wrdata ring.dat v(r0) i(Vring)
.endc
.end
