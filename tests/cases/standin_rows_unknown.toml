# Stand-in row that the configuration does not have
[[row]]
name = "nokit_low_ss"
reference = "ss_0"
