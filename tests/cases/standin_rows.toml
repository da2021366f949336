# Stand-in rows of the tests
[[row]]
name = "standin_low_ss"
reference = "ss_0"
