Yersub supplies the always-on subthreshold domain of a smart-sensor chip on IHP SG13G2. A 2:1
switched-capacitor converter takes the 1.2 V rail (1.1 to 1.3 V) down to V_LL, near 0.6 V, and a series
regulator makes V_OUT, about 0.38 V at typical, for loads of 0 to 20 uA from 0 to 70 C.

The regulator does not hold a fixed voltage. It sets V_OUT so that a replica of the load's logic gate
carries 10 nA, so the load's gates keep the same on-current at every process corner and temperature. The
oscillator that clocks the converter is trimmed to 1 MHz at power-up by a 4-bit search against a
32.768 kHz reference, and the regulator's reference is trimmed once for each die by a static 4-bit code.
The code is the one whose replica current at mon is nearest 10 nA with 1 uA drawn from vout, at 27 C and
1.2 V. At ff the replica current falls with load, so a code chosen at 10 uA sits one step high in many
draws and fails the replica_current row at ff_hot.

{diagram}

After power-up the oscillator starts at code 1000, the converter brings V_LL to half the supply within
a few tens of microseconds, and the regulator's pass gate starts low, so V_OUT follows V_LL until the
replica current pulls the gate up. The oscillator search ends about 190 us after reset is released, and
its logic then stops its own clock.

The trim logic runs from its own rail, vlogic, behind a header in the hold block. Once done rises, an
always-on set-reset bit closes four latches on the code and about half a microsecond later turns the
header off, so after the search the logic draws only the header's off current (row logic_off_power).
rst_n low opens the header again and starts a new search. Without clk_ref, done never rises and the logic
stays clocked on its rail. It then draws its searching power on top of the figures below, 9.9 uW at
the flow's fast corner by its power report (`make logic_flow`).

The IP holds 172,531 um² of MIM, 98.7% of the 174,800 um² that the kit recommends for a whole chip (rule
MIM.gR), so the 100 pF on vout must be built from MOS capacitance on the chip.
