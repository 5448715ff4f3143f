* frost_warden under-voltage monitor

.include fw_core.spice
.include fw_divider.spice
.include fw_deglitch.spice

.subckt frost_warden vstor vdd vss vref ibias uv uvd
xdiv vstor vss vref tap ref uv fw_divider
xcore vdd vss tap ref vref ibias uv hold uvd fw_core
xdg vdd vss vref ibias hold uv uvd fw_deglitch
.ends frost_warden
