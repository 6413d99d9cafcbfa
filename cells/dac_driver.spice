* ------------------------------------------------------------------------------
* dac_driver.spice   Bottom-plate driver with break-before-make VCM switch
* ------------------------------------------------------------------------------
*
* Hand-written. Device widths scale with size, the number of units on the
* plate, down to a floor for the smallest capacitors. Junction areas are for
* one finger, which overstates them for the widest devices.

.subckt dac_driver bottom en hi vref vcm avdd vss size=1

* ------------------------------------------------------------------------------
* Widths
* ------------------------------------------------------------------------------
* VCM switch, 0.8 um a unit at 0.4 um, about 140 ohm for 64 units at ss_cold
.param w_vcm   = {size*0.8u}
* reference and ground devices, about 250 ohm each for 64 units at ss_cold
.param w_up    = {max(0.3u, size*0.2u)}
.param w_down  = {max(0.3u, size*0.06u)}
* predrivers and logic, sized for the gate loads above
.param w_vn    = {max(0.3u, size*0.06u)}
.param w_vp    = {max(0.6u, size*0.06u)}
.param w_ln    = {max(0.3u, size*0.03u)}
.param w_lp    = {max(0.45u, size*0.04u)}
.param w_ln3   = {max(0.45u, size*0.045u)}

* ------------------------------------------------------------------------------
* Output devices
* ------------------------------------------------------------------------------
* Their wells sit on VREF, which the plate never exceeds.
xup      bottom gate_up   vref vref sg13_lv_pmos w={w_up}   l=0.13u ng=1 as={w_up*0.34u}   ad={w_up*0.34u}   ps={2*(w_up+0.34u)}   pd={2*(w_up+0.34u)}
xdown    bottom gate_down vss  vss  sg13_lv_nmos w={w_down} l=0.13u ng=1 as={w_down*0.34u} ad={w_down*0.34u} ps={2*(w_down+0.34u)} pd={2*(w_down+0.34u)}

* VCM switch. The kit's longer channels have the lower threshold, which an
* NMOS needs with 0.58 V of drive at 1.08 V. A PMOS at VCM is nearly off at
* ss_cold and is left out.
xvcm     bottom gate_vcm  vcm  vss  sg13_lv_nmos w={w_vcm}  l=0.4u  ng=1 as={w_vcm*0.34u}  ad={w_vcm*0.34u}  ps={2*(w_vcm+0.34u)}  pd={2*(w_vcm+0.34u)}

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xen_n    en_b en vss  vss  sg13_lv_nmos w={w_ln} l=0.13u ng=1 as={w_ln*0.34u} ad={w_ln*0.34u} ps={2*(w_ln+0.34u)} pd={2*(w_ln+0.34u)}
xen_p    en_b en avdd avdd sg13_lv_pmos w={w_lp} l=0.13u ng=1 as={w_lp*0.34u} ad={w_lp*0.34u} ps={2*(w_lp+0.34u)} pd={2*(w_lp+0.34u)}

* ------------------------------------------------------------------------------
* VCM gate
* ------------------------------------------------------------------------------
* NAND of en_b, down_off and gate_up: the VCM switch closes only once both
* output gates have turned their devices off.
xvcmb_n1 vcm_b     en_b     vcmb_s1 vss  sg13_lv_nmos w={w_ln3} l=0.13u ng=1 as={w_ln3*0.34u} ad={w_ln3*0.34u} ps={2*(w_ln3+0.34u)} pd={2*(w_ln3+0.34u)}
xvcmb_n2 vcmb_s1   down_off vcmb_s2 vss  sg13_lv_nmos w={w_ln3} l=0.13u ng=1 as={w_ln3*0.34u} ad={w_ln3*0.34u} ps={2*(w_ln3+0.34u)} pd={2*(w_ln3+0.34u)}
xvcmb_n3 vcmb_s2   gate_up  vss     vss  sg13_lv_nmos w={w_ln3} l=0.13u ng=1 as={w_ln3*0.34u} ad={w_ln3*0.34u} ps={2*(w_ln3+0.34u)} pd={2*(w_ln3+0.34u)}
xvcmb_p1 vcm_b     en_b     avdd    avdd sg13_lv_pmos w={w_lp}  l=0.13u ng=1 as={w_lp*0.34u}  ad={w_lp*0.34u}  ps={2*(w_lp+0.34u)}  pd={2*(w_lp+0.34u)}
xvcmb_p2 vcm_b     down_off avdd    avdd sg13_lv_pmos w={w_lp}  l=0.13u ng=1 as={w_lp*0.34u}  ad={w_lp*0.34u}  ps={2*(w_lp+0.34u)}  pd={2*(w_lp+0.34u)}
xvcmb_p3 vcm_b     gate_up  avdd    avdd sg13_lv_pmos w={w_lp}  l=0.13u ng=1 as={w_lp*0.34u}  ad={w_lp*0.34u}  ps={2*(w_lp+0.34u)}  pd={2*(w_lp+0.34u)}

* predriver for the VCM switch gate, strongest on the turn-off edge
xvcmg_n  gate_vcm  vcm_b    vss     vss  sg13_lv_nmos w={w_vn}  l=0.13u ng=1 as={w_vn*0.34u}  ad={w_vn*0.34u}  ps={2*(w_vn+0.34u)}  pd={2*(w_vn+0.34u)}
xvcmg_p  gate_vcm  vcm_b    avdd    avdd sg13_lv_pmos w={w_vp}  l=0.13u ng=1 as={w_vp*0.34u}  ad={w_vp*0.34u}  ps={2*(w_vp+0.34u)}  pd={2*(w_vp+0.34u)}

* ------------------------------------------------------------------------------
* Drive enable
* ------------------------------------------------------------------------------
* NOR of en_b and gate_vcm: the output devices wait for the VCM gate to fall.
xdrv_n1  drive     en_b     vss     vss  sg13_lv_nmos w={w_ln}  l=0.13u ng=1 as={w_ln*0.34u}  ad={w_ln*0.34u}  ps={2*(w_ln+0.34u)}  pd={2*(w_ln+0.34u)}
xdrv_n2  drive     gate_vcm vss     vss  sg13_lv_nmos w={w_ln}  l=0.13u ng=1 as={w_ln*0.34u}  ad={w_ln*0.34u}  ps={2*(w_ln+0.34u)}  pd={2*(w_ln+0.34u)}
xdrv_p1  drive_s   en_b     avdd    avdd sg13_lv_pmos w={2*w_lp} l=0.13u ng=1 as={2*w_lp*0.34u} ad={2*w_lp*0.34u} ps={2*(2*w_lp+0.34u)} pd={2*(2*w_lp+0.34u)}
xdrv_p2  drive     gate_vcm drive_s avdd sg13_lv_pmos w={2*w_lp} l=0.13u ng=1 as={2*w_lp*0.34u} ad={2*w_lp*0.34u} ps={2*(2*w_lp+0.34u)} pd={2*(2*w_lp+0.34u)}

xdrvb_n  drive_b   drive    vss     vss  sg13_lv_nmos w={w_ln}  l=0.13u ng=1 as={w_ln*0.34u}  ad={w_ln*0.34u}  ps={2*(w_ln+0.34u)}  pd={2*(w_ln+0.34u)}
xdrvb_p  drive_b   drive    avdd    avdd sg13_lv_pmos w={w_lp}  l=0.13u ng=1 as={w_lp*0.34u}  ad={w_lp*0.34u}  ps={2*(w_lp+0.34u)}  pd={2*(w_lp+0.34u)}

* ------------------------------------------------------------------------------
* Output gates
* ------------------------------------------------------------------------------
* gate_up = NAND(drive, hi)
xgup_n1  gate_up   drive    gup_s   vss  sg13_lv_nmos w={2*w_ln} l=0.13u ng=1 as={2*w_ln*0.34u} ad={2*w_ln*0.34u} ps={2*(2*w_ln+0.34u)} pd={2*(2*w_ln+0.34u)}
xgup_n2  gup_s     hi       vss     vss  sg13_lv_nmos w={2*w_ln} l=0.13u ng=1 as={2*w_ln*0.34u} ad={2*w_ln*0.34u} ps={2*(2*w_ln+0.34u)} pd={2*(2*w_ln+0.34u)}
xgup_p1  gate_up   drive    avdd    avdd sg13_lv_pmos w={w_lp}   l=0.13u ng=1 as={w_lp*0.34u}   ad={w_lp*0.34u}   ps={2*(w_lp+0.34u)}   pd={2*(w_lp+0.34u)}
xgup_p2  gate_up   hi       avdd    avdd sg13_lv_pmos w={w_lp}   l=0.13u ng=1 as={w_lp*0.34u}   ad={w_lp*0.34u}   ps={2*(w_lp+0.34u)}   pd={2*(w_lp+0.34u)}

* gate_down = NOR(drive_b, hi)
xgdn_n1  gate_down drive_b  vss     vss  sg13_lv_nmos w={w_ln}   l=0.13u ng=1 as={w_ln*0.34u}   ad={w_ln*0.34u}   ps={2*(w_ln+0.34u)}   pd={2*(w_ln+0.34u)}
xgdn_n2  gate_down hi       vss     vss  sg13_lv_nmos w={w_ln}   l=0.13u ng=1 as={w_ln*0.34u}   ad={w_ln*0.34u}   ps={2*(w_ln+0.34u)}   pd={2*(w_ln+0.34u)}
xgdn_p1  gdn_s     hi       avdd    avdd sg13_lv_pmos w={2*w_lp} l=0.13u ng=1 as={2*w_lp*0.34u} ad={2*w_lp*0.34u} ps={2*(2*w_lp+0.34u)} pd={2*(2*w_lp+0.34u)}
xgdn_p2  gate_down drive_b  gdn_s   avdd sg13_lv_pmos w={2*w_lp} l=0.13u ng=1 as={2*w_lp*0.34u} ad={2*w_lp*0.34u} ps={2*(2*w_lp+0.34u)} pd={2*(2*w_lp+0.34u)}

* down_off, fed back to the VCM gate
xdoff_n  down_off  gate_down vss    vss  sg13_lv_nmos w={w_ln}   l=0.13u ng=1 as={w_ln*0.34u}   ad={w_ln*0.34u}   ps={2*(w_ln+0.34u)}   pd={2*(w_ln+0.34u)}
xdoff_p  down_off  gate_down avdd   avdd sg13_lv_pmos w={w_lp}   l=0.13u ng=1 as={w_lp*0.34u}   ad={w_lp*0.34u}   ps={2*(w_lp+0.34u)}   pd={2*(w_lp+0.34u)}

.ends dac_driver
