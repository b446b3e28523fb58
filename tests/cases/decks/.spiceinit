* ==============================================================================
* .spiceinit  ngspice settings of the known-answer decks
* ==============================================================================

* One thread per run, and the number format of signoff's runs
set num_threads=1
set numdgt=10
