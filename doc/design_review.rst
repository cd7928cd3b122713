Second review of the plan: cases that held
===========================================

Cases found by reading the plan and the specification (second review), kept here when
they held for the plan. State and evidence as of the change that built the OTA.

1. Degeneration mismatch breaks the replica-matching budget
-----------------------------------------------------------

Held. The OTA's Gm depends on the degeneration ratio, which is exponential in the
threshold difference between the degeneration device and the pair; with one degeneration
device between the sources, d(ln Gm)/d(V_T) = 1/((1 + 2 rho) n U_T), about 2 %/mV at
27 C. Shown by simulation: 40 fixed-seed mismatch samples of the OTA at tt give a
sigma/mean of Gm at code 16 of 3.2 % on the schematic (``signoff sim ... ota_offset
--schematic``) and 2.8 % on the extracted OTA (run R3 of docs/ota.md section 7); own row
``ota_gm_spread``, limit 0.47 %, listed in signoff/pending. The replica must
match the filter within 1.5 % at 3 sigma, so one OTA of these sizes cannot be the
replica; the fix (larger or several parallel replica OTAs, and the spread in the
optimiser) is the replica's, written into its pending row.

2. No control signal for the replica's offset cancellation; two-trial option unusable
-------------------------------------------------------------------------------------

Held, by reading only (the FSM and the replica are not built, nothing was simulated):
the plan's FSM has no output that could chop the replica, and two separate one-bit
decisions at +v_ref and -v_ref disagree for any Gm within the offset's reach of the
target, so no tie rule recovers the 0.5 % budget. The rule (a CHOP output switched at
N_int/2, N_int even; no combination of two decisions) is written into the pending row of
the FSM.

3. The start bit stays set; reading status writes it again
-----------------------------------------------------------

Held, by reading only (the register and the FSM are not built): the plan does not say
whether start acts on its level, its edge or each write, and each reading fails one use.
The rule (start acts once on its 0-to-1 change synchronised to clk_ref; trim and done
held until the next; status read-only; tests of polling and of a second calibration) is
written into the pending rows of the register and of its Icarus test.
