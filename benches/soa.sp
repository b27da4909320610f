safe-operating-area sweep of vector_modulator
.include header.spice
.include netlist.spice

* The cell, its supply, and one B-source a control, each a table of the state index that holds
* the level of each state at its whole number. ilisize/soa.py writes these with the order of the states and the
* vectors to save.
.include soa_states.inc

* the same first guess and solver settings as the AC benches (benches/ac_fixture.inc)
.nodeset v(xdut.vref)=0.57 v(xdut.vb)=1.57 v(xdut.vlogic)=0.88
.option klu reltol=1e-4

* Each point of the sweep starts from the solution of the one before, so only the first point
* solves from scratch. Away from 27 C that first point goes straight to gmin stepping, where
* the direct Newton iteration failed at every state.
.control
if $?temp
  if abs($temp - 27) > 10
    option noopiter
  end
end
run
write soa.raw
rusage totiter
.endc

.end
