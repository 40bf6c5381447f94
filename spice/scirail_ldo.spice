* ---------------------------------------------------------------------------
* scirail_ldo.spice: the whole regulator, wiring the xschem leaf cells
* ---------------------------------------------------------------------------

* pins in the order of the architecture plan, Pins of scirail_ldo; FBT (tree
* output) and FBE (amplifier input) kept apart for the loop bench, SD (the
* sense drain) and SDA (the IMON amplifier's input) for the imonloop bench
.subckt scirail_ldo_open VIN AUX DVDD VSS VOUT VREF IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 IMON FBT FBE SD SDA
* EN and TRIM from the DVDD domain to AUX-level true and complement
xlshift DVDD AUX VSS EN TRIM3 TRIM2 TRIM1 TRIM0 ENA ENAB T3 T3B T2 T2B T1 T1B T0 T0B lshift
* bias tree, bias_ok, soft-start ramp, switched reference
xbias AUX VSS IBIAS VREF ENA OFF OFFB VREF_I VRAMP BIAS_OK BOOST IB_EA IB_BUF IB_VB bias
* OFF = not(ENA and BIAS_OK and VIN_OK): grounds VG, AMPOUT and VBN_BOOST
xclamp AUX VSS VIN ENA BIAS_OK VG AMPOUT VBN_BOOST OFF OFFB clamp
* drawn core: error amplifier, variable bias with replica and TBC, VG buffer;
* its buffer's feedback input FB joined to VG here (design review R9)
xcore AUX VSS VOUT FBE VREF_I VRAMP BOOST VG AMPOUT VBN_BOOST IB_EA IB_BUF IB_VB VG core
* drawn pass device with the IMON sense fingers, with its estimated wires to the
* other blocks and pins
xpw VIN VG VOUT VSS SD pass_wired
* load-current monitor: holds SD at VIN, sources ILOAD / 1000 into IMON
ximon AUX VSS VIN SD SDA IMON IB_VB OFFB imon
* rppd string and 4-level trim tree
xfb VOUT FBT VSS T3 T3B T2 T2B T1 T1B T0 T0B fbtrim
* release sink (scirail architecture, Release sink and margins): NMOS from
* VOUT to VSS past a threshold of FBT/29 above VREF_I, VOUT coupled for fast
* edges; biased from VBN_BOOST, held; fully on while OFF (OFFB low). Not
* drawn: its wires are short against the pass device's estimated straps
xsink AUX VSS VOUT FBT VREF_I VBN_BOOST IB_VB OFFB sink
.ends scirail_ldo_open

.subckt pass_wired VIN VG VOUT VSS SD
* the pass cell is drawn (layout/pass.tcl, 95.7 um x 453.0 um) and simulated
* extracted, capacitance only; the wires between it and the other blocks
* and pins are not drawn yet (no floorplan) and stay estimated here, from
* assumed lengths and round sheet values (thin metal about 0.1 Ohm/sq, thick
* top metal about 25 mOhm/sq, wires about 0.1 fF/um)
xpass VIN_P VG_P VOUT_P VSS SD pass
* SD: about 250 um of Metal2 to imon, 25 fF; it carries the sense current,
* 0.39 mA at 20 mA (K = 50), with no resistance here: the drawn wire must
* keep its drop near 1 mV, which moves MS's Vds only
csd SD VSS 25f
* VIN, VOUT: 20 mA on thick top-metal straps from the cell's straps to the
* pins, about 150 um long and 20 um wide, about 8 squares at some 25 mOhm/sq;
* the divider's tap is on the VOUT pin's side (design review R20)
rvin VIN VIN_P 0.2
rvout VOUT_P VOUT 0.2
* VG: about 250 um of 1 um Metal2 from the core to the cell's VG lanes, 250
* squares, 25-30 Ohm (the comb inside the cell is drawn)
rvg VG VG_P 30
* VG wire: about 0.1 fF/um, 25 fF, rounded up
cvg VG_P VSS 50f
.ends pass_wired

* scirail_ldo_open with FBT and FBE joined, and SD and SDA: no second copy of
* the wiring
.subckt scirail_ldo VIN AUX DVDD VSS VOUT VREF IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 IMON
xldo VIN AUX DVDD VSS VOUT VREF IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 IMON FB FB SD SD scirail_ldo_open
.ends scirail_ldo
