* WAKE windows test deck
* Written for tests/test_wake_windows.py. WAKE is a source with a known pattern, one window a
* second:
*   0 to 1 s  no pulse
*   1 to 2 s  one pulse of 0.1 s
*   2 to 3 s  two pulses of 0.1 s
*   3 to 4 s  a rise at 3.5 s that stays high past the window's end
*   4 to 5 s  high from the last window, falls at 4.5 s
*   5 to 6 s  a pulse to 0.5 V, under VDDL/2
vwake wake 0 pwl(0 0 1.5 0 1.501 1.2 1.6 1.2 1.601 0 2.2 0 2.201 1.2 2.3 1.2 2.301 0 2.5 0 2.501 1.2
+ 2.6 1.2 2.601 0 3.5 0 3.501 1.2 4.5 1.2 4.501 0 5.5 0 5.501 0.5 5.6 0.5 5.601 0)
rload wake 0 1k
.csparam halfvddl=0.6
.control
tran 10m 6
compose windowstarts values 0 1 2 3 4 5
compose windowends values 1 2 3 4 5 6
.include INCLUDE
echo "rises $&windowrises"
echo "high $&windowhigh"
echo "wakes $&windowwakes"
echo "woke $&windowwoke"
.endc
.end
