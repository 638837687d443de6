* PHOTODIODE
* The cathode is on vdd, so the photocurrent iph (defined by each bench) flows into ina.
* cpd is the junction, rpd the series resistance and cpad the pad.
cpd pd vdd 2p
rpd pd ina 20
cpad ina 0 0.15p
