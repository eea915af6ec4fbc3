# read one library and say so
read_liberty $env(SURGE_LIBERTY)
puts "surge: read done"
