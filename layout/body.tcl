# Device body writer

proc body {name device params} {
    puts "devices: drawing $name"
    load $name -silent
    set p [sky130::sky130_fd_pr__${device}_defaults]
    dict set p guard 0
    foreach {key value} $params {
        dict set p $key $value
    }
    sky130::sky130_fd_pr__${device}_draw $p
    gds write $name.gds
}
