* fw_core comparator core

.include fw_bias.spice
.include fw_preamp.spice
.include fw_gain.spice
.include fw_inverter.spice
.include fw_hold.spice

.subckt fw_core vdd vss tap ref vref ibias uv hold uvd
xbias vdd vss vref ibias fw_bias
xpre vdd vss tap ref ibias pre fw_preamp
xgain vdd vss pre ibias vref out fw_gain
xinv vdd vss out uv fw_inverter
xhold vdd vss ibias out uv hold uvd fw_hold
.ends fw_core
