# Debian's ngspice 44.2, which runs decks of several CML blocks that the
# image's ngspice 45 (built with the predictor) stops
proc debian_ngspice {} {
    set path /usr/bin/ngspice
    if {![file executable $path] || [catch {exec $path -v} banner] || ![string match {*ngspice-44.2*} $banner]} {
        error "$path is not Debian's ngspice 44.2"
    }
    return $path
}

# the project's Python with the model's packages, made by make venv
set ::project_root [file dirname [file dirname [file normalize [info script]]]]
proc model_python {} {
    set path [file join $::project_root .venv bin python]
    if {![file executable $path]} {
        error "$path is missing (run make venv)"
    }
    return $path
}
