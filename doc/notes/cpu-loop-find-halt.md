# CPU time of the loop benches' short run: it ends at the first feedback edge

The lock and cycles benches place the reference against the first feedback edge, which a short
run of the whole top level finds with the pump disabled. That run went on to 12 ns after the
divider's gate opened (18 ns in all), while the edge came 1.5 ns after the gate at tt. At about
2.7 CPU seconds a nanosecond it cost about 50 s a run, four runs a sign-off run.

The short run now halts every 0.5 ns from the gate on, and ends at the first halt at which fb_clk
has been below half supply since the gate and is above it now. A fb_clk that is already high at the
gate (it settles upwards from the operating point at ff) is no edge, so it must fall first. With no
edge it runs to its old end, and the bench fails as before. The tests run the same control lines
on a plain source for an edge, a level high at the gate, and no edge.

## Measurements

The short run of the lock bench at tt, from the deck that run J wrote (the sign-off run of
9ea54ff), run alone in ngspice with the sign-off's start-up file, as it was and with the halting
control lines of this change (decks not kept):

| | As before | Halting |
|---|---|---|
| Simulated | 18.0 ns | 7.50 ns |
| First feedback edge | 7.492784 ns | 7.492780 ns |
| Reference path delay | 188.734 ps | 188.734 ps |
| CPU (user) | 49.9 s | 20.9 s |

The waveforms are the same to 6.5 ns, where the halt at 6.5 ns puts a time point of its own, and
the edge moves by 4 fs. The whole lock bench with the change (`signoff sim signoff/clavenn.toml
lock --corner tt -j 1` on commit fe01e53 with this change, schematic) reads what run J read:

| Figure | Run J | After |
|---|---|---|
| lock_typical_start | 540.0157 ps | 540.0196 ps |
| lock_typical_phase | 12.9793 ps | 12.9794 ps |
| lock_typical_period | 0.6383 ps | 0.6383 ps |
| last error | -7.9586 ps | -7.9588 ps |
| short run, from its deck's and log's file times | 49 s | 18 s |

The bench took 1752 s of CPU in all, 29.2 minutes, on a machine that carried runs of other work.

The change saves about 29 s a run at tt, about 2 CPU minutes a sign-off run (lock at tt, cycles at
three corners).
