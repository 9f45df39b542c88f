# Acquisition progress rule

Band search runs again when acquisition stops making progress. Read literally, a stall is a 128-cycle window whose saturated codes did not fall. A Python model of acquisition at the fast corner (6.8 ps TDC step, 106 kHz a fine code, the closed-form α and β) started one band (12 MHz) away saturated 126, 128, 128 and 31 codes in successive windows and sat at fine 255 for 319 cycles before it locked. The literal rule would restart band search in the second window, and the fine-code rail rule would fire on the first touch of 255.

A window now makes progress when it has fewer saturated codes than the window before, or none. Four windows in a row without progress, or the fine code at an end for 512 cycles, is a stall. A first version compared each window with the fewest saturated codes so far. After one window with none, every later window with a few saturated codes counted as no progress, so a loop with occasional saturation would have restarted band search after 512 cycles. tb_code_monitor covers both sequences.
