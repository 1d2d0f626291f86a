# Carried over from the SDC's earlier typed bound until flow/reading_edge.py writes this file from an adc run at slow_hot.
# Slowest conversion, from the sampling edge to the comparator output rise at the logic's input, in ns
set reading_edge_seventh_decision_ns 11.9000
set reading_edge_last_decision_ns 13.8000
