Supply cases
============

The whole macro with its sequencer was powered up with the pattern of the macro bench under two
supply faults: a VDD dip to 0.6 V for 1 us while row 3 of the load is strobed, and a VDD ramp
of 20 us, on which VDD_OK can rise before the chip's power-good. ramp_vdd_ok_lead_us is the time
from the first rise of VDD_OK to that of power-good, negative where VDD_OK rises later. Run by
``make supply`` at commit bd984bb with the extracted column and the other blocks' schematics,
outside CI. Failures are listed as they were printed.

tt
--

    dip_ready_rises=1, dip_trim_errors=0, dip_at_us=4.4185, dip_ready_us=10.028, ramp_trim_errors=0, ramp_early_switch=0, ramp_vdd_ok_lead_us=2.7845, ramp_ready_us=21.978

slow
----

    dip_ready_rises=1, dip_trim_errors=0, dip_at_us=6.9699, dip_ready_us=15.778, ramp_trim_errors=0, ramp_early_switch=0, ramp_vdd_ok_lead_us=-2.2466, ramp_ready_us=26.178

fs
--

    dip_ready_rises=1, dip_trim_errors=0, dip_at_us=6.9199, dip_ready_us=18.128, ramp_trim_errors=0, ramp_early_switch=0, ramp_vdd_ok_lead_us=-2.6653, ramp_ready_us=26.578
