# Early clock for the N flip-flops

# Move the clock pins of the flip-flops that hold N from the tree's leaves to the fdiv port net.
# The divider needs N within 230 ps of fdiv, and at the slow library the tree's two buffer
# levels take about 80 ps of it. Every other fdiv path into these flip-flops starts at a leaf,
# so the early clock only adds to their hold slack.
set block [ord::get_db_block]
set port [$block findBTerm fdiv]
if {$port == "NULL"} {
    error "handover clock: no fdiv port"
}
set root [$port getNet]
set moved 0
foreach inst [$block getInsts] {
    if {![string match "fdiv_domain.int_n_inverted*" [$inst getName]]} {
        continue
    }
    set clock [$inst findITerm CLK]
    if {$clock == "NULL"} {
        continue
    }
    $clock disconnect
    $clock connect $root
    incr moved
}
if {$moved != 4} {
    error "handover clock: $moved flip-flops of N found, 4 expected"
}
puts "handover clock: $moved flip-flops of N clocked from [$root getName]"
