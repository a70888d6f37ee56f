* WAKE windows of a bench
* Included inside a bench's .control section after its transient. The bench sets the vectors
* windowstarts and windowends and the parameter halfvddl. For window k this leaves
*   windowrises[k]  rises of WAKE through VDDL/2 inside the window
*   windowhigh[k]   1 where WAKE is still above VDDL/2 at the window's end
*   windowwakes[k]  wakes of a window that must stay quiet, its rises and a WAKE still high
*   windowwoke[k]   1 for a window that must wake, where WAKE rose once and fell again
* A WAKE stuck high has no rise in a later window and is high at its end, so it scores as a wake
* in a quiet window and as no wake in a window that must wake.

* rises of WAKE
let wakehigh = v(wake) gt halfvddl
let wakepoints = length(wakehigh)
let wakerises = wakehigh[1,wakepoints-1] * (1 - wakehigh[0,wakepoints-2])
let wakerisetime = time[1,wakepoints-1]

* index of each time point
* WAKE at a window's end is read at the last time point at or before it. A measure at the end time
* failed where a window ended with the run, since the time as printed into it rounds past the run.
let wakeindex = vector(wakepoints)

* each window
let windowcount = length(windowstarts)
* vector(n) counts 0 to n - 1, so each starts from zero
let windowrises = 0 * vector(windowcount)
let windowhigh = 0 * vector(windowcount)
let windowwakes = 0 * vector(windowcount)
let windowwoke = 0 * vector(windowcount)
let window = 0
while window lt windowcount
  let windowstart = windowstarts[window]
  let windowend = windowends[window]
  let inside = (wakerisetime ge windowstart) * (wakerisetime lt windowend)
  * a count taken as mean times length is rounded, since 1/49 times 49 is not exactly 1
  let windowrises[window] = floor(mean(wakerises * inside) * length(inside) + 0.5)
  let windowlast = vecmax(wakeindex * (time le windowend))
  let windowhigh[window] = v(wake)[windowlast] gt halfvddl
  let windowwakes[window] = windowrises[window] + windowhigh[window]
  let windowwoke[window] = (windowrises[window] eq 1) * (1 - windowhigh[window])
  let risecount = windowrises[window]
  let endhigh = windowhigh[window]
  echo "window from $&windowstart s to $&windowend s: $&risecount rises, WAKE high at the end $&endhigh"
  let window = window + 1
end
