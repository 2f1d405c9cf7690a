# Detector lock reloaded without end

## What was seen

At ss_1v71_125c with tclk 1.25 ns (build/det_ss_125_fast2), the lock at threshold code 2 read 76 windows without landing, and the run was stopped. After the first reload both lines dithered by one code, line A between fine 124 and 125 and line B between 125 and 126, and every second window was followed by another load of the same codes.

## Cause

Once both lines have been read in a window, the bench reloads a line whose estimate lies one code or more from the DLL's code. The bench had just lowered that limit from two codes to one, so that a start estimate one code off costs no extra turns. The check counted as the first of the lock again after each reload, so the one-code limit applied every time. A line dithering by one code around its estimate always lies one code from it after every other window, and the reload cleared the list of codes that the landing test reads before either line had turned round.

## Fix

The one-code reload is made once a lock, at the first check after both lines have been read. Later checks reload a line only where its steps keep one way and its estimate lies more than two codes off, as before. The limit of 24 turns now counts every turn of a lock across reloads, so a lock that cannot land stops the run with an error instead of running to the end of the transient.
