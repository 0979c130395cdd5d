# PROCEDURES SHARED BY THE MODEL SWEEPS

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# numpy's linear algebra would otherwise take every core for each measurement.
set env(OMP_NUM_THREADS) 1
set env(OPENBLAS_NUM_THREADS) 1

set root [pwd]
set model [file join $root build model dawif_run]
if {![file executable $model]} {
    fail "$model is missing; run make model first"
}
set settle_clocks 1024
set record_clocks [expr {1 << 15}]
set trim_code 16
set if_hz 165e3

# The tree that ran, for the first line of a result table.
proc revision {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    if {![catch {exec git -C $::root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

# A parameter file as a dict. Every line must be "name value".
proc read_params {path} {
    if {![file isfile $path]} {
        fail "no parameter file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            fail "$path:$number: unparsed line '$line'"
        }
        dict set params $name $value
    }
    if {[dict size $params] == 0} {
        fail "$path holds no parameters"
    }
    return $params
}

proc write_params {path params} {
    set handle [open $path w]
    dict for {name value} $params {
        puts $handle "$name $value"
    }
    close $handle
}

proc param {params name} {
    if {![dict exists $params $name]} {
        fail "the parameters have no $name"
    }
    return [dict get $params $name]
}

# Folder of CORNER.params files: MODEL_PARAMS, or what make sweep-level collected.
proc params_folder {} {
    return [setting MODEL_PARAMS [file join $::root build sweeps params]]
}

# One model run with a tone at +165 kHz of I+jQ; returns the SNDR and the larger peak v2.
proc sndr_run {params bits level} {
    if {[catch {exec $::model +params=$params +trim=$::trim_code +clocks=$::record_clocks \
            +settle=$::settle_clocks +bits=$bits +tone_hz=10.7e6 +level_dbfs=$level 2>@1} output]} {
        fail "model run at $level dBFS on $params failed: $output"
    }
    set peaks {}
    foreach path {i q} {
        if {![regexp -line "^v2_peak_$path = (\\S+)\$" $output -> peak] || ![string is double -strict $peak]} {
            fail "the model printed no v2_peak_$path: $output"
        }
        lappend peaks $peak
    }
    if {[catch {exec python3 -m measure.spectrum sndr $bits --tone $::if_hz --clocks $::record_clocks 2>@1} figure]} {
        fail "SNDR of $bits failed: $figure"
    }
    if {![regexp -line {^sndr_db = (\S+)$} $figure -> sndr] || ![string is double -strict $sndr]} {
        fail "no SNDR for $bits: $figure"
    }
    return [list $sndr [tcl::mathfunc::max {*}$peaks]]
}

# A Python step of doc/plots.py, its output echoed.
proc plots {arguments} {
    if {[catch {exec python3 [file join $::root doc plots.py] {*}$arguments 2>@1} output]} {
        fail "doc/plots.py [lindex $arguments 0] failed: $output"
    }
    return $output
}
