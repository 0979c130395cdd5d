# The pair model's parameters at one corner and sample, from the code search, the block
# decks and the front end, all simulated here. The caller sets root, header, netlist,
# folder, vdd_corner, temp_corner and linearity_points, runs model_blocks, picks a code, and
# runs model_front_end with it, which returns the parameter file and leaves the front end's
# figures in parameter_figures and the CPU minutes of every deck in parameter_cpu.

source [file join $root benches front_end_deck.tcl]
source [file join $root benches model_blocks.tcl]
set parameter_cpu 0.0

# Common arguments of measure.model_parameters.
proc parameter_arguments {} {
    global folder temp_corner
    return [list --search-log [file join $folder front_end_search.log] \
        --loop-filter-log [file join $folder loop_filter.log] \
        --comparator-log [file join $folder comparator.log] \
        --dac-delay-log [file join $folder dac_delay.log] \
        --period $::period --temperature $temp_corner]
}

# The code search at 27 C and 1.8 V and the block decks, then a parameter file for the
# production trim, which reads only the static table, the loop filter and the delays.
proc model_blocks {} {
    global root folder parameter_cpu
    front_end_search_deck [file join $folder front_end_search.sp]
    loop_filter_deck [file join $folder loop_filter.sp]
    comparator_deck [file join $folder comparator.sp]
    dac_delay_deck [file join $folder dac_delay.sp]
    cd $folder
    foreach deck {front_end_search loop_filter comparator dac_delay} {
        set parameter_cpu [expr {$parameter_cpu + [run_deck $deck.sp $deck.log]}]
    }
    cd $root
    set trim_params [file join $folder trim.params]
    if {[catch {exec python3 -m measure.model_parameters {*}[parameter_arguments] \
            --output $trim_params 2>@1} output]} {
        fail "trim parameters failed: $output"
    }
    return $trim_params
}

# The front end at the given code, then the whole parameter file.
proc model_front_end {code} {
    global root folder parameter_cpu parameter_figures
    front_end_deck [file join $folder front_end.sp] $code
    cd $folder
    set parameter_cpu [expr {$parameter_cpu + [run_deck front_end.sp front_end.log]}]
    cd $root
    set params [file join $folder model.params]
    if {[catch {exec python3 -m measure.model_parameters {*}[parameter_arguments] \
            --front-end-log [file join $folder front_end.log] --folder $folder \
            --first-edge $::first_edge --settle $::settle --window $::window --tone-v $::tone_v \
            --offset-division $::offset_division --read-settle $::read_settle \
            --read-clocks $::read_clocks --test-v $::test_v \
            --output $params 2>@1} parameter_figures]} {
        fail "model parameters failed: $parameter_figures"
    }
    return $params
}
