# npn unit lists

# Print the Q1 units
puts "* Q1, 16 units"
for {set unit 1} {$unit <= 16} {incr unit} {
    set line [format "XQ1_%02d collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0" $unit]
    if {$unit == 1} {
        append line " \$ separate units, so the 10 % IS sigma of each averages out"
    }
    puts $line
}

# Print the Q2 units, 16 at each of the eight outer positions
puts ""
puts "* Q2, 8 positions of 16 units"
for {set position 1} {$position <= 8} {incr position} {
    for {set unit 1} {$unit <= 16} {incr unit} {
        puts [format "XQ2_%d_%02d collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0" $position $unit]
    }
}
