# Bench control language traps

Two bench faults cost whole runs while the threshold bench was written.

- In ngspice's control language `>` and `<` redirect output, so `let woke = peak > half` wrote a
  file and left the peak in `woke`. Comparisons use `gt`, `lt` and `eq`.
- A control vector named `range` was read back as the node `range` of the deck once a transient had
  run. Control vectors take names that no node has.

`stop when` needs a number, so its level comes from `.csparam` through `$&`.
