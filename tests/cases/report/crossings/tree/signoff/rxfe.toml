# project rows of the test tree
[[spec]]
name = "cmp_resolve"
figure = "cmp.resolve_ns"
max = 5
unit = "ns"
