# Common-mode margin of the TIA local loop

The first tia_half had R_D3 at about 6.3 kohm (W=1 L=20), R_D5 at about 3.9 kohm and M5 at W=6 L=0.15. The ac bench at tt showed no peaking, but the loop bench read a common-mode phase margin of 11 deg, against 90 deg for the differential loop. The cross-coupled pair has its own tail, so it damps only the difference. In common mode the loop keeps the whole A^2, and A was near 5 rather than 3, because the larger drop across R_D3 raised gm3 R_D3. With the input node, node a and node b as three poles, a loop gain of about 25 crossed unity near 1.2 GHz with little phase left. Half of every photocurrent is common mode, so reception would ring.

We lowered A and sped up node b together: R_D3 at L=12 (about 3.9 kohm), R_D5 at L=8 (about 2.7 kohm) and M5 at W=3 L=0.15. A TIA-only sweep was run over these three first. The loop bench then read 50 to 78 deg over the five corners, worst at ss_cold, with the common-mode loop still the worse of the two. A larger M5 (W=6 L=0.3) for matching took ff_cold back to 16 deg in the same sweep, so M5 stays small. Its offset share is part of the spread in the offset_drift note.
