# Read one library
read_liberty $::env(LIBERTY)
puts "liberty_limits: read $::env(LIBERTY)"
