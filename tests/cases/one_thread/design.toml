# Design point of balun_lna, written by astavi refine from build/balun_lna/first.toml and specs/balun_lna.toml
#
# Widths and lengths are in um, resistances in ohm, capacitances in pF and
# currents in uA. Every *_units field is the number of repeated instances of
# one unit device, so each array can be changed alone.

[block]
name = "balun_lna"
kit = "ihp-sg13g2"
iref_ua = 50

# NMOS unit of the reference diode, the emitter sinks and the mirror feed
[mirror_unit]
w = 8.0
l = 1.0
ng = 2

# PMOS unit of the bias mirror
[pmos_unit]
w = 8.0
l = 1.0
ng = 2

[bias]
ref_units = 2           # reference diode at the iref port
feed_units = 1          # NMOS copy that feeds the PMOS diode
pmos_diode_units = 4
pmos_inverter_units = 26
pmos_buffer_units = 13
inverter_diode_w = 4.0  # NMOS diode of the inverter mirror, ratio wn / inverter_diode_w
inverter_diode_ng = 1
buffer_diode_w = 4.29   # NMOS diode of the buffer mirror
buffer_diode_ng = 1
feed_cascode_units = 1  # mirror units of the cascode above the feed
cascode_bias_units = 2  # stacked mirror-unit diodes at the feed cascode's gate
r_cascode_bias = 25000  # rppd from vdd to that stack
inverter_cascode_units = 1 # inverter-diode units above that diode, gate at vdd
r_gate_inverter = 50000
r_base_ce = 20000
r_base_supply = 5000    # rppd from vdd to the decoupled base node
r_gate_buffer = 10000
c_base_units = 4        # cap_cmim units on the base node
pmos_dummies = 2
mirror_dummies = 2
diode_dummies = 2

[inverter]
wn = 108.0
ngn = 27
wp = 172.0
ngp = 43
l = 0.13
rf = 235.0
c_gate_units = 2        # cap_cmim units from in to the NMOS gate

[balun]
ce_units = 8            # npn13G2 units of the common-emitter arm
cb_units = 8            # npn13G2 units of the common-base arm
nx = 1
ce_sink_units = 12      # mirror units of the CE emitter sink
cb_sink_units = 12      # mirror units of the CB emitter sink
rc = 944.0              # collector load of each arm
rc_units = 2            # series rppd units of each collector load
rc_w = 2.0
c_couple_units = 3      # Cc, cap_cmim units from the inverter output to the CB emitter
c_bypass_units = 3      # Cb, cap_cmim units from the CE emitter to vss
c_base_ce_units = 3     # cap_cmim units from the inverter output to the CE base
hbt_dummies = 4         # npn13G2 dummies of the arm array, all terminals on vss
rc_dummies = 2          # rppd dummies beside the collector loads
sink_dummies = 2        # mirror-unit dummies beside the emitter sinks

[buffer]
ce_units = 4            # NMOS units of the buffer on the CE side
cb_units = 4            # NMOS units of the buffer on the CB side
w = 12.87
ng = 3
l = 0.13
rd = 475.0
rd_w = 4.0
c_couple_units = 1      # cap_cmim units from each collector to its buffer gate
c_couple_unit_pf = 2.0
dummies = 2

[ports]
outp = "cb"             # the non-inverting output is the CB side in the drawn block
outn = "ce"

[capacitor]
unit_pf = 5.0           # value of one cap_cmim unit where a field gives only units

[resistor]
w_bias = 0.5            # width of the large bias resistors
w_signal = 2.0          # width of RF
