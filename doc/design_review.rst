Design review cases that held
=============================

Cases raised by reviews of the plan that proved real for it, each with the
change that answers it and the bench that shows it. The findings of the first
review (R1 to R8) are in the project's review table; this
file holds the cases of the second review of the plan.

Second review, case 1: VIN arriving after EN
--------------------------------------------

The case
   The plan's OFF condition, not(EN and DVDD_ok and bias_ok), had no term for
   VIN. With EN, AUX, DVDD and IBIAS present and VIN at 0 V, the soft start
   would run to its end and the loop would drive VG to the top of its range,
   about 3 V. When VIN then rose, VOUT would follow it through a fully
   enhanced pass device until VG had slewed down by about 0.9 V: at the
   amplifier's slew that is a few hundred ns, long enough for VOUT to pass
   the project's 1.26 V bound. The sequencing deck of the plan gave no VIN
   rise time, so a slow ramp could hide it.

The change
   The clamp holds a VIN_OK detector: a ratioed high-voltage inverter on AUX
   whose gates are driven by VIN (no current flows from VIN), powered only
   while ENA is high so that it draws nothing in power-down. OFF became
   not(ENA and BIAS_OK and VIN_OK). Below the trip (about 1.15 V at tt) VG,
   AMPOUT and the boost gate stay grounded and the ramp stays reset, so VIN
   arriving late starts the regulator like an enable, through the soft start.

The bench
   seq_vin_last_1us ramps VIN from 0 V to {vdd} in 1 us after the other
   supplies and EN; seq_vin_last_100us does it in 100 us. Both are rows of
   the project's own sign-off configuration, peak VOUT at most 1.26 V at
   every corner. Their figures are in the README's results table.
