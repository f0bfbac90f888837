.subckt gyrator ap an bp bn ip in asp asn bsp bsn isp isn vbn vbp vtail vcm vcc gnd
* sense cell charges the internal node with a minus b
xsense ap an bp bn ip in isp isn vbn vbp vtail vcm vcc gnd voorman_sense

* return cell pulls node a down and pushes node b up
xreturn ip in an ap bp bn asn asp bsp bsn vbn vbp vtail vcm vcc gnd voorman_return
.ends gyrator
