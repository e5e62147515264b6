* truth point: one input state, pad probed to one rail
$alters
alter vprobe dc = $probe
op
print v($output)
