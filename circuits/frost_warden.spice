* frost_warden under-voltage monitor

.include fw_core.spice
.include fw_divider.spice

.subckt frost_warden vstor vdd vss vref ibias uv
xdiv vstor vss vref tap ref uv fw_divider
xcore vdd vss tap ref vref ibias uv hold fw_core
.ends frost_warden
