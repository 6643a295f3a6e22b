Supply cases
============

The whole macro with its sequencer was powered up with the pattern of the macro bench under
supply faults. The supply bench pulls VDD down to 0.6 V for 1 us while row 3 of the load is
strobed, and ramps VDD over 20 us, on which VDD_OK can rise before the chip's power-good.
ramp_vdd_ok_lead_us is the time from the first rise of VDD_OK to that of power-good, negative
where VDD_OK rises later. The stall bench holds VDD at 1.0 V and at 1.4 V for 8 us with the
chip's power-good high from reset, then raises it to the corner's VDD, and counts the shadow
bits that differ from the pattern when ready rises and at the end (its stall runs are made at
the corners at 1.62 V only). Its open-pad run enters program mode with the pad open and asks
for two pulses: open_pad_pulses counts pulses that reached the macro and
open_pad_link_max_mv is the largest voltage across any link.

Run by ``make supply`` at commit 512522a with the extracted column and the other blocks'
schematics, outside CI. Failures are listed as they were printed.

Not run at that commit: supply at tt, supply at slow, supply at fs.

stall, sf
---------

    stall_1v0_ready_rises=1, stall_1v0_wrong_at_ready=0, stall_1v0_wrong_at_end=0, stall_1v0_vdd_ok_high=0, stall_1v0_switch_on=0, stall_1v0_load_error=0, stall_1v0_ready_us=17.778, stall_1v4_ready_rises=1, stall_1v4_wrong_at_ready=0, stall_1v4_wrong_at_end=0, stall_1v4_vdd_ok_high=1, stall_1v4_switch_on=1, stall_1v4_load_error=0, stall_1v4_ready_us=9.0782, open_pad_pulses=0, open_pad_link_max_mv=0.066723, open_pad_rail_max_v=1.6223

stall, slow
-----------

    stall_1v0_ready_rises=1, stall_1v0_wrong_at_ready=0, stall_1v0_wrong_at_end=0, stall_1v0_vdd_ok_high=0, stall_1v0_switch_on=0, stall_1v0_load_error=0, stall_1v0_ready_us=18.328, stall_1v4_ready_rises=1, stall_1v4_wrong_at_ready=0, stall_1v4_wrong_at_end=0, stall_1v4_vdd_ok_high=1, stall_1v4_switch_on=1, stall_1v4_load_error=0, stall_1v4_ready_us=18.028, open_pad_pulses=0, open_pad_link_max_mv=0.11132, open_pad_rail_max_v=1.6224

stall, fast
-----------

    open_pad_pulses=0, open_pad_link_max_mv=0.039448, open_pad_rail_max_v=3.6016
