# Settle bench after the divider's new restart

The settle bench checks that its behavioural divider leaves reset on the same edges as the transistor divider, from figures that the divider's block bench prints. When the divider gained its REF-aligned restart, the block bench stopped printing the old figures (reset_first_tc_edge, reset_first_fb_edge), and in the CI run of 78f6f6c the settle bench stopped on a KeyError at every corner.

The behavioural divider now follows the new rule. RSTB low holds the count at 0 with TC low and PH at the hold code. After RSTB rises, the first falling clock edge that finds REF high releases it, the next rising edge is count 1, and retime launches FB when the count returns to 0. The bench checks the block bench's restart_latency_error_edges and held_ph_code instead, and reads the wrap-count columns of its waveform file.

One run at typical outside CI (`signoff sim signoff/blare.toml settle --corner typical`) passed the fit and the open-loop start. Its first closed-loop attempt logged "XSPICE time is behind vtime" from the behavioural divider, and the bench retried at a shorter step. The retry had not ended when this note was written, so the row stays on the pending list.

The message came from the divider model's own delays, which d_cosim cannot follow when SPICE rejects a step. Its cause and fix are in Settle bench divider out of step with SPICE.
