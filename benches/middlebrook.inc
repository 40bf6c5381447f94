* ---------------------------------------------------------------------------
* middlebrook.inc: double injection analysis at a loop cut
* ---------------------------------------------------------------------------

.control
* the including deck's cut: Vms (x to the driven node, 0 V), Vinj (input +,
* x -), Iinj (into x)
ac dec 40 10 1G
* Tv = -v(x) / v(input); v(input) = v(x) + 1 from Vinj's 1 V
let tv = -v(x) / (v(x) + 1)
set vplot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1G
let ti = -i(vms) / i(vinj)
* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tl = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
let tdb = db(tl)
* phase relative to the low-frequency phase (0 deg for negative feedback)
let tph = 180 / pi * cph(tl)
let tph = tph - 360 * floor((tph[0] + 180) / 360)
meas ac t_dc_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=last
meas ac phugf find tph at=ugf_hz
* the margin from the phase at the crossing taken into (-360, 0]: cph's
* unwrapping can gain a turn at a sharp resonance below the crossing, which
* read 456 deg in place of 96 (design failures, F44)
let phw = phugf - 360 * ceil(phugf / 360)
let pm = 180 + phw
echo "pm_deg = $&pm"
* gain margin: first sample past -180 deg above the crossing and the one before
let fr = real(frequency)
let past = (tph le -180) * (fr gt ugf_hz)
if vecmax(past) > 0
  let f180 = vecmin(fr + 1e12 * (1 - past))
  let fpre = vecmax(fr * (fr lt f180))
  meas ac g1 find tdb at=$&f180
  meas ac p1 find tph at=$&f180
  meas ac g0 find tdb at=$&fpre
  meas ac p0 find tph at=$&fpre
  let gmdb = -(g0 + (g1 - g0) * (-180 - p0) / (p1 - p0))
  echo "gm_db = $&gmdb"
else
  echo "note: the phase of T stays above -180 deg up to 1 GHz; no gain margin printed"
end
.endc
