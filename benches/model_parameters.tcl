# The pair model's parameters at one corner and sample, from the front end with its code
# search and the block decks, all simulated here. The caller sets root, header, netlist,
# folder, vdd_corner, temp_corner and linearity_points, and gets model_params (the file),
# parameter_figures (the front end's figures) and parameter_cpu (CPU minutes).

source [file join $root benches front_end_deck.tcl]
source [file join $root benches model_blocks.tcl]
loop_filter_deck [file join $folder loop_filter.sp]
comparator_deck [file join $folder comparator.sp]
dac_delay_deck [file join $folder dac_delay.sp]

# RUNS
cd $folder
set parameter_cpu 0.0
foreach deck {front_end loop_filter comparator dac_delay} {
    set parameter_cpu [expr {$parameter_cpu + [run_deck $deck.sp $deck.log]}]
}

# PARAMETERS
cd $root
set model_params [file join $folder model.params]
if {[catch {exec python3 -m measure.model_parameters \
        --front-end-log [file join $folder front_end.log] \
        --loop-filter-log [file join $folder loop_filter.log] \
        --comparator-log [file join $folder comparator.log] \
        --dac-delay-log [file join $folder dac_delay.log] \
        --folder $folder --period $period --first-edge $first_edge --settle $settle \
        --window $window --tone-v $tone_v --temperature $temp_corner \
        --output $model_params 2>@1} parameter_figures]} {
    fail "model parameters failed: $parameter_figures"
}
