* ------------------------------------------------------------------------------
* stage.spice    integrator core: amplifier, switches, reference, reset
* ------------------------------------------------------------------------------
* s/t are the stage's sampling and transfer phases, sa/ta their advanced
* versions for the right-hand plates. Branch a is taken straight, branch b
* crossed, so b enters with a negative sign. The capacitor array is outside,
* on nodes gp/gn (virtual grounds), rp/rn (right-hand plates) and the left
* plates abp/abn, bbp/bbn, rfbp/rfbn.

.subckt stage ap an bp bn op on gp gn rp rn abp abn bbp bbn rfbp rfbn vcm
+ s sb sa sab t tb ta tab rsth rsthb st vbp vbpc vbnc vbn vdd vss

* ------------------------------------------------------------------------------
* Amplifier and common-mode loop
* ------------------------------------------------------------------------------
xota  gn gp op on cmc vbp vbpc vbnc vbn vdd vss  ota
xcmfb op on cmc vcm vbn s sb t tb vdd vss        cmfb

* ------------------------------------------------------------------------------
* Right-hand plates: vcm while sampling, virtual ground in transfer
* ------------------------------------------------------------------------------
xrvp rp vcm sa sab vdd vss  tgate
xrvn rn vcm sa sab vdd vss  tgate
xrgp rp gp  ta tab vdd vss  tgate
xrgn rn gn  ta tab vdd vss  tgate

* ------------------------------------------------------------------------------
* Branch a, straight
* ------------------------------------------------------------------------------
xasp ap  abp s sb vdd vss  tgate
xasn an  abn s sb vdd vss  tgate
xavp abp vcm t tb vdd vss  tgate
xavn abn vcm t tb vdd vss  tgate

* ------------------------------------------------------------------------------
* Branch b, crossed
* ------------------------------------------------------------------------------
xbsp bn  bbp s sb vdd vss  tgate
xbsn bp  bbn s sb vdd vss  tgate
xbvp bbp vcm t tb vdd vss  tgate
xbvn bbn vcm t tb vdd vss  tgate

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------
* The left plates leave vcm for vss (p) and vdd (n) only while st is high
* during sampling, so a late or early step never races the sampling edge.
xsna na  s  nx  vss sg13_hv_nmos w=1u l=0.45u
xsnb nx  st vss vss sg13_hv_nmos w=1u l=0.45u
xspa na  s  vdd vdd sg13_hv_pmos w=1u l=0.4u
xspb na  st vdd vdd sg13_hv_pmos w=1u l=0.4u
xsia ref na vss vss sg13_hv_nmos w=1u l=0.45u
xsib ref na vdd vdd sg13_hv_pmos w=2u l=0.4u
xrfp rfbp vcm na  ref vdd vss  tgate
xrfn rfbn vcm na  ref vdd vss  tgate
xrlp rfbp ref vss vss sg13_hv_nmos w=1u l=0.45u
xrlh rfbn na  vdd vdd sg13_hv_pmos w=2u l=0.4u

* ------------------------------------------------------------------------------
* Reset of the integrating capacitors
* ------------------------------------------------------------------------------
xrsp gp op rsth rsthb vdd vss  tgate
xrsn gn on rsth rsthb vdd vss  tgate

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwop op vss 15f
cwon on vss 15f
cwgp gp vss 5f
cwgn gn vss 5f
cwrp rp vss 5f
cwrn rn vss 5f
.ends stage
