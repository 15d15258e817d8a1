set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
file mkdir $work

set env(CONTROLLER_HOME) $root
set env(NUM_CORES) 2

exec make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=base \
    >@ stdout 2>@ stderr
