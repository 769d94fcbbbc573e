# A missing reference edge with a window that does not time out

With the window fitted from the transistor inj_mux, which has no timeout, a dropped reference edge in TRACK holds the ring's own eighth edge until the next reference edge. The logic bench cases reference_drop_1_no_timeout, reference_drop_2_no_timeout and reference_drop_3_no_timeout (tt line, window timeout set to 1 µs) show lol and lock unchanged through the outage: 3 failed checks each, `lol_during`, `lock_cleared` and `lol_sticky` (logic bench run of 2026-12-23, branch logic-18, model).

The cause is that no clock of the logic runs during the stall. The buffered reference has no edge, the ring holds osc low, so ring_clk and div_clk stop too, and the frame that ends at the next reference edge still holds eight ring cycles and one div_clk edge. Seen from any of the three clock domains, the frame is an ordinary one that took longer. The check added to TRACK, which sets lol when a reference cycle sees no div_clk edge or two, therefore does not fire here. It does catch a ring that stops or runs free while the reference goes on, and with the 0.4 T timeout the watchdog's timeout flag already sets lol at once (reference_drop_N pass at every corner's line).

Not mended. Only a timeout of the window in inj_mux, or a time base of its own in the logic, can flag the drop. The three cases stay in the logic bench as listed misses, and the window timeout stays on its pending row (window-timeout).
