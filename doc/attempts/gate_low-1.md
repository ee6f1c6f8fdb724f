# gate_low, attempt 1

Row: gate_low (project row: lowest switch-gate excursion >= -0.2 V, vpeak at 0.95 V).

What changed: the stage-2 coils L2 of pa_drv from 0.95 nH to 1.0 nH (less stage-2 swing
at the switch gate), on a copy of the project during the driver's second cut.

Figure: lowest gate -0.214 V at ff_hot (against -0.224 V with 0.95 nH), and at ss_hot
13.20 dBm and 22.30 % PAE (against 13.25 dBm and 22.54 %). Missed; 0.95 nH kept, since
ss_hot's power and PAE margins are thinner than this row's miss.

Command: `signoff sim dev/drv.toml vpeak --corner ff_hot --at vdd_pa=0.95` and
`signoff sim dev/drv.toml pout --corner ss_hot`, on the copy.
