# uvhold_sc__retention_dff_1 layout

# Every gate column holds an nfet under a pfet_01v8_hvt. A column's two gates
# share one poly line, or are split where the nfet and pfet take different
# nets. Nodes that join an nfet to a pfet run as li1 strips between the
# diffusions. Gate contacts sit on five rows between the diffusions, and the
# gate nets run along those rows on met1 and met2.
set rows {1 1.14 2 1.54 3 1.94 4 2.34 5 2.74}
set n_bottom 0.36
set n_top 0.78
set p_bottom 3.13
set p_top 3.55

# Set the spacing between gates: a joined node keeps its li1 strip 0.17 um
# clear of the gate contacts beside it
set gaps {join 0.53 vpwr 0.34 vddc 0.34 series 0.34}
set end_gaps {join 0.265 vpwr 0.17 vddc 0.17}

# List the segments from left to right. A gate is {gate NAME NMOS_NET
# PMOS_NET ?WN WP?}, a node {node NAME KIND}. The last field of a segment
# names the items that must sit on vertical routing tracks, for their pins:
# the first by moving the segment, a second by widening the node two places
# before it.
set segments {
    {{{node clk_n join} {gate C1 CLK CLK} {node pw_a vpwr} {gate C2 clk_n clk_n} {node clk_p join}} C1}
    {{{node D join} {gate M1 clk_n clk_p} {node master join} {gate M4 clk_p clk_n}
      {node master_h series} {gate M3 master_n master_n} {node pw_m vpwr} {gate M2 master master}
      {node master_n join} {gate S1 clk_p clk_n} {node slave join} {gate S5 clk_n clk_p}
      {node slave_r series} {gate S4 restore_n restore_p} {node slave_h series}
      {gate S3 slave_n slave_n} {node pw_s vpwr} {gate O1 slave slave 0.65 1.0} {node Q join}} {D Q}}
    {{{node restore_n join} {gate R1 RESTORE RESTORE} {node dc_r vddc} {gate R2 restore_n restore_n}
      {node restore_p join}} R1}
    {{{node slave_b join} {gate B5 restore_p restore_n} {node balloon_n join} {gate B2 balloon balloon}
      {node dc_b vddc} {gate B3 balloon_n balloon_n} {node balloon_h series} {gate B4 save_n save_p}
      {node balloon join} {gate B1 save_p save_n} {node slave_n join} {gate S2 slave slave}
      {node pw_b vpwr}} {}}
    {{{node save_p join} {gate V2 save_n save_n} {node dc_v vddc} {gate V1 SAVE SAVE}
      {node save_n join}} V1}
}

# Route each gate net as trunks, {NET LAYER ROW TERMINALS}. A terminal is a
# gate's contact (G.n, G.p, or G for a shared gate) or a joined node. A gate
# contact with no trunk is listed with the layer none.
set trunks {
    {clk_n metal2 1 {clk_n M1.n S5.n}}
    {clk_n metal1 5 {clk_n C2 M4.p S1.p}}
    {clk_p metal2 2 {clk_p M4.n S1.n}}
    {clk_p metal2 4 {clk_p M1.p S5.p}}
    {CLK none 3 {C1}}
    {master metal1 3 {master M2}}
    {master_n metal1 1 {M3 master_n}}
    {slave metal2 3 {slave O1}}
    {slave metal2 2 {O1 slave_b S2}}
    {slave_n metal1 5 {S3 slave_n}}
    {restore_n metal1 1 {S4.n restore_n}}
    {restore_n metal2 3 {restore_n R2 B5.p}}
    {restore_p metal1 4 {S4.p restore_p}}
    {restore_p metal1 1 {restore_p B5.n}}
    {RESTORE none 2 {R1}}
    {balloon metal1 2 {B2 balloon}}
    {balloon_n metal1 4 {balloon_n B3}}
    {save_n metal2 1 {B4.n save_n}}
    {save_n metal1 4 {B1.p V2 save_n}}
    {save_p metal1 1 {B1.n save_p}}
    {save_p metal2 3 {B4.p save_p}}
    {SAVE none 2 {V1}}
}

# Place the items of one segment from X, returning name x pairs of the gate
# and node centres, with STRETCH added to the named nodes' gaps
proc place_segment {items x {stretch {}}} {
    set places {}
    set last [expr {[llength $items] - 1}]
    set index 0
    foreach item $items {
        lassign $item type name kind
        if {$type eq "node"} {
            if {$index == 0} {
                set x [expr {$x + 0.145}]
                lappend places $name $x
                set x [expr {$x + [dict get $::end_gaps $kind]}]
            } elseif {$index == $last} {
                set x [expr {$x + [dict get $::end_gaps $kind]}]
                lappend places $name $x
                set x [expr {$x + 0.145}]
            } else {
                set half [expr {[dict get $::gaps $kind] / 2.0}]
                if {[dict exists $stretch $name]} {
                    set half [expr {$half + [dict get $stretch $name] / 2.0}]
                }
                lappend places $name [expr {$x + $half}]
                set x [expr {$x + 2 * $half}]
            }
        } else {
            lappend places $name [expr {$x + 0.075}]
            set x [expr {$x + 0.15}]
        }
        incr index
    }
    return [list $places $x]
}

# Return how far right AT must move to reach the next vertical track
proc to_track {at} {
    set column [expr {int(ceil(($at - $template::vtrack_first) / $template::vtrack_pitch - 1e-6))}]
    return [expr {[template::track_x $column] - $at}]
}

# Snap the segments onto the grid: each starts past the last one's diffusion
# spacing, moved right until its pin items lie on vertical tracks
array set x {}
set cursor $template::edge_diff
foreach segment $segments {
    lassign $segment items pins
    set start [expr {$cursor + ($cursor > $template::edge_diff ? 0.27 : 0.0)}]
    set stretch {}
    lassign [place_segment $items $start] places right
    if {[llength $pins] > 0} {
        set start [expr {$start + [to_track [dict get $places [lindex $pins 0]]]}]
        lassign [place_segment $items $start] places right
    }
    if {[llength $pins] > 1} {
        set second [lindex $pins 1]
        set position [lsearch -index 1 $items $second]
        set widened [lindex $items [expr {$position - 2}] 1]
        dict set stretch $widened [to_track [dict get $places $second]]
        lassign [place_segment $items $start $stretch] places right
    }
    dict for {name at} $places {
        set x($name) [expr {round($at * 200) / 200.0}]
    }
    set cursor $right
}
set sites [expr {int(ceil(($cursor + $template::edge_diff) / $template::site_width - 1e-6))}]

uv::start uvhold_sc__retention_dff_1 $sites
uv::supply_ports

# Return the diffusion heights of a gate's nfet and pfet
proc widths {item} {
    lassign $item type name nnet pnet wn wp
    if {$wn eq ""} {
        return [list $::n_bottom $::n_top $::p_bottom $::p_top]
    }
    return [list $::n_bottom [expr {$::n_bottom + $wn}] [expr {$::p_top - $wp}] $::p_top]
}

# Paint diffusions, gates and contacts
foreach segment $segments {
    set items [lindex $segment 0]
    set count [llength $items]
    for {set index 1} {$index < $count} {incr index 2} {
        set item [lindex $items $index]
        lassign $item type name nnet pnet
        lassign [widths $item] nb nt pb pt
        set left [lindex $items [expr {$index - 1}] 1]
        set right [lindex $items [expr {$index + 1}] 1]
        set x1 [expr {$x($left) - ($index == 1 ? 0.145 : 0.0)}]
        set x2 [expr {$x($right) + ($index == $count - 2 ? 0.145 : 0.0)}]

        # Paint the diffusion from node to node under the gate
        uv::diffusion n $x1 $nb $x2 $nt
        uv::diffusion p $x1 $pb $x2 $pt

        # Paint the gates, and poly across the gap when one net drives both
        set gx [expr {$x($name) - 0.075}]
        uv::gate nfet $gx 0.15 $nb $nt
        uv::gate pfethvt $gx 0.15 $pb $pt
        if {$nnet eq $pnet} {
            uv::paint poly $gx $nt [expr {$gx + 0.15}] $pb
        }
    }

    # Contact every node within the narrower of its two diffusions
    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lindex $items $index] type name kind
        set neighbours {}
        foreach side {-1 1} {
            set next [expr {$index + $side}]
            if {$next >= 0 && $next < $count} {
                lappend neighbours [widths [lindex $items $next]]
            }
        }
        set nt [tcl::mathfunc::min {*}[lmap w $neighbours {lindex $w 1}]]
        set pb [tcl::mathfunc::max {*}[lmap w $neighbours {lindex $w 2}]]
        set cx [expr {$x($name) - 0.085}]
        if {$kind ne "series"} {
            uv::diffusion_contact n $cx $n_bottom $nt
            uv::diffusion_contact p $cx $pb $p_top
        }

        # Join the nfet and pfet sides, or tie the node to its supply
        switch -- $kind {
            join {
                uv::paint locali $cx $nt [expr {$cx + 0.17}] $pb
            }
            vpwr {
                uv::paint locali $cx 0.0 [expr {$cx + 0.17}] $n_bottom
                uv::paint locali $cx $p_top [expr {$cx + 0.17}] $template::site_height
            }
            vddc {
                uv::paint locali $cx 0.0 [expr {$cx + 0.17}] $n_bottom
                uv::mcon $x($name) $template::vddc_y
                uv::via1 $x($name) $template::vddc_y
            }
        }
    }
}

# Return the gate name and side of a terminal, or the node name
proc terminal {text} {
    if {[regexp {^(.+)\.([np])$} $text -> gate side]} {
        return [list gate $gate $side]
    }
    if {[info exists ::gate_nets($text)]} {
        return [list gate $text s]
    }
    return [list node $text {}]
}

# Record each gate's nets, to tell gates from nodes
foreach segment $segments {
    foreach item [lindex $segment 0] {
        lassign $item type name nnet pnet
        if {$type eq "gate"} {
            set gate_nets($name) [list $nnet $pnet]
            set gate_item($name) $item
        }
    }
}

# Paint the gate contacts, the wire stacks and the trunks
array set contacted {}
foreach trunk $trunks {
    lassign $trunk net layer row terminals
    set y [dict get $rows $row]
    set xs {}
    foreach text $terminals {
        lassign [terminal $text] type name side
        set at $x($name)
        lappend xs $at
        if {$type eq "gate"} {
            lassign $gate_nets($name) nnet pnet
            set expected [expr {$side eq "p" ? $pnet : $nnet}]
            if {$expected ne $net} {
                error "trunk $net names $text, whose gate is $expected"
            }

            # Run the split gate's poly from its diffusion to the contact
            lassign [widths $gate_item($name)] nb nt pb pt
            set gx [expr {$at - 0.075}]
            if {$side eq "n"} {
                uv::paint poly $gx $nt [expr {$gx + 0.15}] [expr {$y + 0.165}]
            } elseif {$side eq "p"} {
                uv::paint poly $gx [expr {$y - 0.165}] [expr {$gx + 0.15}] $pb
            }
            if {![info exists contacted($name,$row)]} {
                uv::poly_contact $at $y
                set contacted($name,$row) 1

                # Fill the notch between contacts on neighbouring rows
                foreach other [list [expr {$row - 1}] [expr {$row + 1}]] {
                    if {[info exists contacted($name,$other)]} {
                        set y2 [dict get $rows $other]
                        uv::paint poly [expr {$at - 0.135}] [expr {min($y, $y2)}] [expr {$at + 0.135}] [expr {max($y, $y2)}]
                        uv::paint locali [expr {$at - 0.085}] [expr {min($y, $y2)}] [expr {$at + 0.085}] [expr {max($y, $y2)}]
                    }
                }
            }
        }
        if {$layer ne "none"} {
            uv::mcon $at $y
        }
        if {$layer eq "metal2"} {
            uv::via1 $at $y
        }
    }
    if {$layer eq "metal1"} {
        uv::paint metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.115}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.115}]
    } elseif {$layer eq "metal2"} {
        uv::paint metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
    }
}

# Label the pins on their tracks
proc column_of {at} {
    return [expr {round(($at - $template::vtrack_first) / $template::vtrack_pitch)}]
}
uv::pin CLK [column_of $x(C1)] 5 input
uv::pin D [column_of $x(D)] 4 input
uv::pin RESTORE [column_of $x(R1)] 4 input
uv::pin SAVE [column_of $x(V1)] 4 input
uv::pin Q [column_of $x(Q)] 4 output
