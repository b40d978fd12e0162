# The model bench: block benches at the corner give the parameters, then the
# real-number model gives its figures
# usage as a command bench: tclsh scripts/model.tcl

source [file join [file dirname [file normalize [info script]]] model_params.tcl]
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

if {[catch {
    set parameters [params::extract]
    set folder [file join $::env(SIGNOFF_DIR) model]
    file mkdir $folder
    params::write $parameters [file join $folder parameters.txt]
    set figures [model::figures $parameters $folder]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# parameters first, for the datasheet, then the model's figures
dict for {key value} $parameters {
    puts [format "%s = %.6g" $key $value]
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
