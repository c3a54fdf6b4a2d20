# Worst-case pick

test "pick is the same in both orders" {
    set pairs {tt 14.2 ss_hot 12.7 ss_cold 13.1 ff_cold 15.9}
    set reversed {ff_cold 15.9 ss_cold 13.1 ss_hot 12.7 tt 14.2}
    foreach sense {min max} expected {{ss_hot 12.7} {ff_cold 15.9}} {
        foreach order [list $pairs $reversed] {
            set pick [kohmeas::worst $sense $order]
            if {$pick ne $expected} {
                error "$sense of {$order} gave {$pick}, expected {$expected}"
            }
        }
    }
}

test "tie keeps the first label" {
    foreach pairs {{a -1.5 b -1.5 c 2} {b -1.5 a -1.5 c 2}} {
        set pick [kohmeas::worst min $pairs]
        if {$pick ne [lrange $pairs 0 1]} {
            error "min of {$pairs} gave {$pick}"
        }
    }
}

test "empty or non-numeric input is refused" {
    refused "*no value*" {kohmeas::worst min {}}
    refused "*'1e' of 'ss'*not a number*" {kohmeas::worst max {tt 1.0 ss 1e}}
    refused "*'c' has no value*" {kohmeas::worst max {a 1 b 2 c}}
    refused "*must be min or max*" {kohmeas::worst lowest {a 1}}
}
