* frame-match figures: static trip of MSNS against a fully-on MKEEP

vdd vdd 0 {vdd}
vml ml 0 0

*%each candidate
xsns_%ID% sn_%ID% ml 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_%ID% sn_%ID% 0 vdd vdd pfet w=0.42 l=%K%
*%end

.dc vml 0 {vdd} 1m

.control
run
let level = 0.9*v(vdd)[0]
let last = length(v(ml)) - 1

* A candidate whose SN stays above the level prints its SN at ML = vdd
* instead, so that a missing trip is always stated by the deck.
*%each candidate
let trip_%ID% = -1
meas dc trip_%ID% find v(ml) when v(sn_%ID%)=$&level fall=1
if trip_%ID% > 0
  echo "trip_v@%N%_%K% = $&trip_%ID%"
else
  let sn_end_%ID% = v(sn_%ID%)[last]
  echo "notrip_sn_v@%N%_%K% = $&sn_end_%ID%"
end
*%end
.endc

.end
