# Bench control language traps

Two bench faults cost whole runs while the threshold bench was written.

- In ngspice's control language `>` and `<` redirect output, so `let woke = peak > half` wrote a
  file and left the peak in `woke`. Comparisons use `gt`, `lt` and `eq`.
- A control vector named `range` was read back as the node `range` of the deck once a transient had
  run. Control vectors take names that no node has.

`stop when` needs a number, so its level comes from `.csparam` through `$&`.

Four more came up while the WAKE windows were written (benches/wake_windows.inc), each caught by a
run at tt or by the include's unit test before it reached a bench's figure.

- `vector(n)` holds 0 to n - 1, not zeros, so counts started from the window's index. Each count
  vector starts as `0 * vector(n)`.
- A count taken as `mean(x) * length(x)` is not exact: over 49 points one rise gave 0.9999999999999999,
  so `eq 1` failed while `echo` printed 1. Counts are rounded with `floor(x + 0.5)`.
- `compose` of a single value makes a scalar, which ngspice cannot index. The threshold bench gives
  its enable window a second window so that both vectors have two values.
- A measure `find ... at=T` with T at the end of a run that a `stop when` had cut short failed as
  out of interval, since T, printed into the command with seven digits, rounded past the last time
  point. WAKE at a window's end is read from the vector at the last time point at or before it.
