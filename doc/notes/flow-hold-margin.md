# Hold margin of the controller's flow

With HOLD_SLACK_MARGIN at 0.1 ns the routed controller kept 0.09 ns of hold slack at the fast corner, because the repair works on parasitics estimated from global routing and the extraction after detailed routing cost about 10 ps more. At 0.2 ns the final hold slack is 0.19 ns, for 73 timing-repair buffers instead of 48 and no change in setup slack (10.14 ns at the slow corner).
