# Clock tree synthesis stood down

# Replace the command by a message, so the chain clock stays one net from
# the CLK port and is routed as an ordinary net
proc clock_tree_synthesis {args} {
    puts "study-chain: clock_tree_synthesis does not run, the clock is routed as a plain net"
}
