* headroom: Vds - Vdsat of every tail and pair of the centre and outermost slices and of the trim
* replica at both common modes
* The operating points are those of the schematic preamplifier and trim DAC, as a flat extracted
* slice has no device hierarchy to probe. In track with CAL low the slice passes its inputs to
* the preamplifier, holds EQB high and adds nothing at DC.
.include ../spice/preamp.spice
.include ../spice/dda.spice
.include ../spice/dda_cell.spice
.include ../spice/gain.spice
.include ../spice/gain_cell.spice
.include ../spice/trimdac.spice
.include ../spice/bias.spice

* small DDA output differences are measured, so Newton converges to 1e-4
.option reltol=1e-4
VVDDA VDDA 0 {vdd}
VVREFP REFP_SRC 0 {cm + 0.05}
VVREFN REFN_SRC 0 {cm - 0.05}
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder
XBIAS TAP6 TAP2 VBN VBT VDDA 0 bias
VMODE MODE 0 {vdd}
VCMS CM 0 {cm}
VDC DIFFC 0 0
VDO DIFFO 0 0.075
ECP INCP_SRC CM DIFFC 0 0.5
ECN INCN_SRC CM DIFFC 0 -0.5
EOP INOP_SRC CM DIFFO 0 0.5
EON INON_SRC CM DIFFO 0 -0.5
RCP INCP_SRC INCP 50
RCN INCN_SRC INCN 50
ROP INOP_SRC INOP 50
RON INON_SRC INON 50
XC3 INCP INCN TAP4 TAP4 O4PC O4NC O1PC O1NC VDDA VBN MODE VDDA 0 preamp
XT3 O1PC O1NC 0 0 0 0 0 0 VBT MODE VDDA 0 trimdac
XC6 INOP INON TAP7 TAP1 O4PO O4NO O1PO O1NO VDDA VBN MODE VDDA 0 preamp
XT6 O1PO O1NO 0 0 0 0 0 0 VBT MODE VDDA 0 trimdac
.param cm=0.80

* Fast mode has every unit cell on; an LP cell runs at the same current density and drop.
.control
let worst = 1
foreach common 0.80 0.90
  alterparam cm = $common
  reset
  op
  foreach slice xc3 xc6
    foreach cell xs1.xa1 xs1.xa2 xs1.xa3 xs1.xa4 xs1.xb1 xs1.xb2 xs1.xb3 xs1.xb4 xs2.xa1 xs2.xa2 xs2.xa3 xs2.xa4 xs3.xa1 xs3.xa2 xs3.xa3 xs3.xa4 xs4.xa1 xs4.xa2 xs4.xa3 xs4.xa4
      foreach device xm1 xm2 xm3
        let margin = @n.{$slice}.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.{$slice}.{$cell}.{$device}.nsg13_lv_nmos[vdss]
        if margin < worst
          let worst = margin
        end
      end
    end
  end
  * the eight replica cells of the trim unit, 50 mV off balance
  foreach cell xbias.xa1 xbias.xa2 xbias.xa3 xbias.xa4 xbias.xa5 xbias.xa6 xbias.xa7 xbias.xa8
    foreach device xm1 xm2 xm3
      let margin = @n.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.{$cell}.{$device}.nsg13_lv_nmos[vdss]
      if margin < worst
        let worst = margin
      end
    end
  end
end
let headroom_mv = worst*1000
print headroom_mv
.endc
.end
