# Debian's ngspice 44.2, which runs decks of several CML blocks that the
# image's ngspice 45 (built with the predictor) stops
proc debian_ngspice {} {
    set path /usr/bin/ngspice
    if {![file executable $path] || [catch {exec $path -v} banner] || ![string match {*ngspice-44.2*} $banner]} {
        error "$path is not Debian's ngspice 44.2"
    }
    return $path
}
