# ----------------------------------------------------------------------
# supply_study.tcl  supply rejection of the floorplan and its variants
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/supply_study.tcl ?-report PATH? ?NAME=PATCH ...?
# NAME=PATCH pairs take the place of the variants below, and the layout
# always runs. Sourced, it only defines its procedures.

if {![llength [info commands share::shares]]} {
    source [file join [file dirname [file normalize [info script]]] supply_share.tcl]
}

namespace eval study {
    variable root $sizing::root
    variable folder [file join $sizing::root build study supply]
    variable report [file join $sizing::root doc studies supply_rejection.rst]

    # variant, patch (none for the layout) and what it changes
    variable variants {
        layout              {}                                      "the layout as committed"
        rail_shields        doc/studies/rail_shields.patch          "(a) rail shields on gp, top_out, m_bot and fold_m"
        shared_trunks       doc/studies/shared_trunks.patch         "(b) one pair of supply trunks shared by both stages"
        output_beside_pair  doc/studies/output_beside_pair.patch    "(c) output stage's row beside the input pair's"
        fold_m_beside_vab_p doc/studies/fold_m_beside_vab_p.patch   "(d) fold_m's strap beside vab_p's, as first drawn"
    }

    # Least capacitance, fF, between two signal nets that the shares
    # remove as a group of its own; every group of a net and a rail is
    # removed whatever its size
    variable coupling_ff 1.0

    # runs of each copy: folder under the copy's build/signoff, benches
    # and corner
    variable sims {
        study_psrr_tt      {psrr psrr_vss} tt
        study_psrr_ss_hot  {psrr psrr_vss} ss_hot
        study_ac_ff_cold   {ac}            ff_cold
    }

    # figures that a bench must print
    variable wanted {
        psrr     {psrr_10k_db psrr_1m_db}
        psrr_vss {psrr_10k_db psrr_1m_db}
        ac       {phase_margin_deg}
    }

    # columns of the tables: bench, figure, corner and heading
    variable columns {
        psrr     psrr_10k_db      tt      "VDD 10 kHz tt"
        psrr     psrr_1m_db       tt      "VDD 1 MHz tt"
        psrr_vss psrr_10k_db      tt      "VSS 10 kHz tt"
        psrr_vss psrr_1m_db       tt      "VSS 1 MHz tt"
        psrr     psrr_10k_db      ss_hot  "VDD 10 kHz ss_hot"
        psrr     psrr_1m_db       ss_hot  "VDD 1 MHz ss_hot"
        psrr_vss psrr_10k_db      ss_hot  "VSS 10 kHz ss_hot"
        psrr_vss psrr_1m_db       ss_hot  "VSS 1 MHz ss_hot"
        ac       phase_margin_deg ff_cold "PM ff_cold"
    }

    # floating PMOS whose n-well is on its source, gp, and the rail that
    # the substrate is tied to in the amplifier
    variable well {
        instance  XMABP
        cell      opamp_pfloat
        port      S
        net       gp
        rail      VSS
        substrate untied_substrate
    }

    # script named in the errors of the tool runs, which other studies share
    variable caller supply_study

    # runs made, for the closing line
    variable signoff_runs 0
    variable bench_runs   0
}

# ----------------------------------------------------------------------
# Copies and patches
# ----------------------------------------------------------------------

# The tracked files of the project, as the working tree holds them, so
# build/ is never copied
proc study::copy_tree {from to} {
    if {[catch {exec git -C $from ls-files -z} listing]} {
        error "supply_study: git ls-files failed in $from: $listing"
    }
    set files [lsearch -all -inline -not -exact [split $listing \0] ""]
    if {![llength $files]} {
        error "supply_study: git lists no tracked file in $from"
    }
    file delete -force $to
    file mkdir $to
    foreach path $files {
        set source [file join $from $path]
        if {![file exists $source]} {
            error "supply_study: tracked file $path is missing from $from"
        }
        file mkdir [file dirname [file join $to $path]]
        file copy $source [file join $to $path]
    }
    return [llength $files]
}

# A patch applied to dir with -p1. It must apply exactly: a hunk that
# fails, needs fuzz or was applied already fails the study.
proc study::apply_patch {dir patch} {
    if {![file isfile $patch]} {
        error "supply_study: no patch $patch"
    }
    set code [catch {exec patch -p1 --forward --batch -d $dir -i [file normalize $patch] 2>@1} output]
    if {$code} {
        error "supply_study: $patch does not apply in $dir: [string trim $output]"
    }
    if {[regexp -nocase -line {^.*(fuzz|reject|FAILED|ignoring).*$} $output line]} {
        error "supply_study: $patch does not apply exactly in $dir: [string trim $line]"
    }
    if {![regexp -line {^patching file } $output]} {
        error "supply_study: $patch patches no file in $dir: [string trim $output]"
    }
    return $output
}

# ----------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------

# Output of a command run in dir, kept in log. A non-zero exit fails.
proc study::run_in {dir log args} {
    return [run_missed 0 $dir $log {*}$args]
}

# run_in for signoff sim, which exits non-zero when a figure misses its
# row. With missed set, such a run is kept when every line that it prints
# about the rows is a met or missed row and it says it is not a sign-off.
proc study::run_missed {missed dir log args} {
    file mkdir [file dirname $log]
    set code [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $dir {*}$args 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$code && $missed && [missed_only $output]} {
        return $output
    }
    if {$code} {
        set tail [join [lrange [split [string trim $output] \n] end-4 end] " / "]
        error "$::study::caller: '[join $args]' failed in $dir (log $log): $tail"
    }
    return $output
}

# True when the text of a failed signoff sim shows missed rows and
# nothing else gone wrong: one row missed or more, every row line met or
# missed, and the closing line that it is not a sign-off
proc study::missed_only {text} {
    set lines [split [string trim $text] \n]
    set rows [lsearch -all -inline -regexp $lines {^row }]
    set missed [lsearch -all -inline -regexp $rows {^row \S+, missed: }]
    set other [lsearch -all -inline -not -regexp $rows {^row \S+, (met|missed): }]
    set last [lindex [lsearch -all -inline -not -regexp $lines {^child process}] end]
    return [expr {[llength $missed] && ![llength $other] && [string match "Not a sign-off*" $last]}]
}

# Figures of the benches from the text that signoff sim prints, one line
# "BENCH CORNER: name=value, ..." a bench, as {bench {name value ...}}.
# A bench not printed, printed twice or at another corner fails, as does
# a wanted figure that is missing or not a number.
proc study::parse_sim {text benches corner} {
    variable wanted
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\S+) (\S+): (.*)$} $line -> bench where items]} {
            continue
        }
        if {[lsearch -exact $benches $bench] < 0} {
            continue
        }
        if {$where ne $corner} {
            error "$::study::caller: signoff sim printed $bench at $where where $corner was run"
        }
        if {[dict exists $found $bench]} {
            error "$::study::caller: signoff sim printed $bench at $corner twice"
        }
        set values [dict create]
        foreach item [split $items ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S*)\s*$} $item -> name value]} {
                error "$::study::caller: signoff sim line of $bench at $corner has an unparsed item '[string trim $item]'"
            }
            dict set values $name $value
        }
        dict set found $bench $values
    }
    foreach bench $benches {
        if {![dict exists $found $bench]} {
            error "$::study::caller: signoff sim printed no figures of $bench at $corner"
        }
        foreach name [dict get $wanted $bench] {
            if {![dict exists $found $bench $name]} {
                error "$::study::caller: signoff sim printed no $name of $bench at $corner"
            }
            set value [dict get $found $bench $name]
            if {![sizing::is_number $value]} {
                error "$::study::caller: signoff sim printed $name of $bench at $corner as '$value', not a number"
            }
        }
    }
    return $found
}

# Figures of one signoff sim run in a copy, keyed {bench figure corner},
# and its run as {command folder}. With missed set, a run whose only
# failures are missed rows still gives its figures.
proc study::simulate {copy out benches corner {schematic 0} {missed 0}} {
    variable signoff_runs
    variable bench_runs
    set command [list signoff sim signoff/opamp.toml {*}$benches --corner $corner --out build/signoff/$out]
    if {$schematic} {
        lappend command --schematic
    }
    set output [run_missed $missed $copy [file join $copy build log $out.log] {*}$command]
    incr signoff_runs
    set found [parse_sim $output $benches $corner]
    incr bench_runs [llength $benches]
    set figures [dict create]
    dict for {bench values} $found {
        dict for {name value} $values {
            dict set figures [list $bench $name $corner] $value
        }
    }
    return [list $figures [list [join $command] [file join [relative $copy] build signoff $out]]]
}

proc study::extract {copy cell} {
    variable signoff_runs
    set out study_extract_$cell
    set command [list signoff extract signoff/opamp.toml $cell --out build/signoff/$out]
    run_in $copy [file join $copy build log $out.log] {*}$command
    incr signoff_runs
    set netlist [file join $copy build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$::study::caller: signoff extract wrote no [file join build extracted $cell.spice] in $copy"
    }
    return [list $netlist [list [join $command] [file join [relative $copy] build signoff $out]]]
}

# A path under the project's root relative to it, "" for the root itself
proc study::relative {path} {
    variable root
    set path [file normalize $path]
    if {$path eq [file normalize $root]} {
        return ""
    }
    set base [file normalize $root]/
    if {[string first $base $path] == 0} {
        return [string range $path [string length $base] end]
    }
    return $path
}

# ----------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------

# Figures of one variant: a copy with its patch, its layout remade and
# every run of the sims table. signoff sim in the copy reads nothing
# outside it but the kit and the tools.
proc study::variant {name patch} {
    variable root
    variable folder
    variable sims
    set copy [file join $folder $name]
    copy_tree $root $copy
    if {$patch ne ""} {
        apply_patch $copy [file join $root $patch]
    }
    run_in $copy [file join $copy build log study_layout.log] make layout
    set figures [dict create]
    set runs {}
    foreach {out benches corner} $sims {
        lassign [simulate $copy $out $benches $corner] found run
        set figures [dict merge $figures $found]
        lappend runs [list $name [run_title $benches $corner] {*}$run]
    }
    return [list $figures $runs]
}

proc study::run_title {benches corner} {
    if {$benches eq "ac"} {
        return "phase margin at $corner"
    }
    return "PSRR at $corner"
}

# Rows {name change ...} of each variant but the layout, each figure
# less the layout's in the order of the columns
proc study::changes {names figures} {
    variable columns
    if {![dict exists $figures layout]} {
        error "supply_study: no figures of the layout to compare with"
    }
    set rows {}
    foreach name $names {
        if {$name eq "layout"} {
            continue
        }
        set row [list $name]
        foreach {bench figure corner -} $columns {
            set key [list $bench $figure $corner]
            lappend row [expr {[dict get $figures $name $key] - [dict get $figures layout $key]}]
        }
        lappend rows $row
    }
    return $rows
}

# Groups of the shares, as specs of share::groups: each signal net with
# each rail that a capacitor joins it to, in the rail table's order, then
# each pair of signal nets joined by at least coupling_ff, largest first.
# netlist is what share::read_netlist returns.
proc study::share_specs {netlist where} {
    variable coupling_ff
    set specs {}
    foreach row [share::rail_rows $netlist $where] {
        foreach rail $share::rails {
            if {[dict get $row [string tolower $rail]_count]} {
                lappend specs [dict get $row net]:$rail
            }
        }
    }
    lassign $netlist - capacitors
    set sums [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor - a b value
        set a [share::net_of $a]
        set b [share::net_of $b]
        if {$a eq $b || [lsearch -exact $share::rails $a] >= 0 || [lsearch -exact $share::rails $b] >= 0} {
            continue
        }
        set key [lsort [list $a $b]]
        if {![dict exists $sums $key]} {
            dict set sums $key 0.0
        }
        dict set sums $key [expr {[dict get $sums $key] + $value * 1e15}]
    }
    set pairs {}
    dict for {pair farads} $sums {
        if {$farads >= $coupling_ff} {
            lappend pairs [list $pair $farads]
        }
    }
    foreach item [lsort -real -decreasing -index 1 [lsort -index 0 $pairs]] {
        lappend specs [join [lindex $item 0] :]
    }
    return $specs
}

# ----------------------------------------------------------------------
# Well of the floating PMOS
# ----------------------------------------------------------------------

# Ports of a subcircuit and the nets of an instance in a schematic
proc study::instance_net {schematic instance cell port} {
    if {[catch {open $schematic} handle]} {
        error "supply_study: cannot read $schematic"
    }
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "supply_study: $schematic has no subcircuit $cell"
    }
    if {![regexp -line "^$instance\\s+(.*)$" $text -> nets]} {
        error "supply_study: $schematic has no instance $instance"
    }
    set nets [regexp -all -inline {\S+} $nets]
    if {[lindex $nets end] ne $cell} {
        error "supply_study: $instance in $schematic is no $cell"
    }
    set index [lsearch -exact [regexp -all -inline {\S+} $ports] $port]
    if {$index < 0} {
        error "supply_study: $cell in $schematic has no port $port"
    }
    return [lindex $nets $index]
}

# Farads from a port of an extracted cell to its substrate node
proc study::well_farads {path port substrate} {
    lassign [share::read_netlist $path] - capacitors
    set farads 0.0
    set count 0
    foreach capacitor $capacitors {
        lassign $capacitor - a b value
        set pair [list [share::net_of $a] [share::net_of $b]]
        if {$pair eq [list $port $substrate] || $pair eq [list $substrate $port]} {
            set farads [expr {$farads + $value}]
            incr count
        }
    }
    if {!$count} {
        error "supply_study: no capacitor joins $port to $substrate in $path"
    }
    return $farads
}

# The well's part of its group's shares, split in proportion to
# capacitance, as {fraction share_10k share_1m}
proc study::well_part {well_ff group_row} {
    set group_ff [dict get $group_row removed_ff]
    if {$group_ff <= 0 || $well_ff > $group_ff} {
        error "supply_study: the well's [format %.3f $well_ff] fF is not a part of\
            [dict get $group_row group]'s [format %.3f $group_ff] fF"
    }
    set fraction [expr {$well_ff / $group_ff}]
    return [list $fraction [expr {$fraction * [dict get $group_row share_10k]}] \
        [expr {$fraction * [dict get $group_row share_1m]}]]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc study::title {text mark} {
    return [list $text [string repeat $mark [string length $text]]]
}

# Commit of the tree, with a note when tracked files or the patches used
# differ from it
proc study::commit_of {patches} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "supply_study: cannot name the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "supply_study: git status failed: $changes"
    }
    set changed [expr {[string trim $changes] ne ""}]
    foreach patch $patches {
        if {[catch {exec git -C $root ls-files --error-unmatch $patch}]} {
            set changed 1
        }
    }
    return [expr {$changed ? "$commit plus uncommitted changes" : $commit}]
}

# Lines of the report from its data: commit, variants {name patch
# description ...}, figures {name {key value}} with the schematic as a
# name, rails, shares, gm, well_ff, runs {variant what command folder}
# and the counts signoff_runs and ngspice_runs
proc study::report_lines {data} {
    variable columns
    variable well
    variable coupling_ff
    set variant_names {}
    foreach {name patch description} [dict get $data variants] {
        lappend variant_names $name
    }
    set figures [dict get $data figures]
    set headings {}
    foreach {- - - heading} $columns {
        lappend headings $heading
    }

    set lines [list \
        ".. generated by sizing/supply_study.tcl (tclsh sizing/supply_study.tcl, run by make studies)" \
        ".. on the tree of commit [dict get $data commit]; do not edit" "" \
        "========================================" \
        "Study: supply rejection of the floorplan" \
        "========================================" ""]

    # design question
    lappend lines {*}[title "1. Design question" -] "" \
        "The floorplan is drawn for supply rejection. The input pair sits furthest from the output" \
        "stage, and each stage has its own pair of supply trunks, joined only at the pins. Rail shields" \
        "can be drawn under signal routes, tied to the rail that the route follows. The study measures" \
        "what each of these choices is worth in PSRR from VDD and from VSS on the extracted netlist, what" \
        "it costs in phase margin, and which capacitances from a signal net to a rail carry the loss" \
        "against the schematic." "" \
        "Each variant is a patch applied to a copy of the project's tracked files. The copy's layout" \
        "is remade by ``make layout`` and run by ``signoff sim`` on its extracted netlist. The variants" \
        "are listed below." ""
    set rows {}
    foreach {name patch description} [dict get $data variants] {
        lappend rows [list $name [expr {$patch eq "" ? "none" : "``$patch``"}] $description]
    }
    lappend lines {*}[share::table {Variant Patch Change} $rows 1] ""

    # figures
    lappend lines {*}[title "2. PSRR and phase margin" -] "" \
        "PSRR in dB from VDD and from VSS, at 10 kHz and 1 MHz at ``tt`` and ``ss_hot``, and the phase" \
        "margin in degrees at ``ff_cold`` are listed below for each variant and for the schematic." ""
    set rows {}
    foreach name [concat $variant_names schematic] {
        set row [list $name]
        foreach {bench figure corner -} $columns {
            lappend row [format %.2f [dict get $figures $name [list $bench $figure $corner]]]
        }
        lappend rows $row
    }
    lappend lines {*}[share::table [concat Variant $headings] $rows] ""

    # changes
    lappend lines {*}[title "3. Change against the layout" -] "" \
        "Each figure less the layout's is listed below, in dB and degrees. A positive change is more" \
        "rejection or more margin than the layout, so the schematic's row is the loss to the layout." ""
    set rows {}
    foreach row [changes [concat $variant_names schematic] $figures] {
        lappend rows [concat [lindex $row 0] [lmap value [lrange $row 1 end] {share::signed $value 2}]]
    }
    lappend lines {*}[share::table [concat Variant $headings] $rows] ""

    # rail table
    lappend lines {*}[title "4. Capacitance to the rails" -] "" \
        "The capacitance from each signal net to each rail in the layout's extracted netlist is" \
        "listed below." ""
    set rows [lmap row [dict get $data rails] {
        list [dict get $row net] [format %.3f [dict get $row vdd_ff]] [format %.3f [dict get $row vss_ff]]
    }]
    lappend lines {*}[share::table {Net "To VDD (fF)" "To VSS (fF)"} $rows] ""

    # shares
    set shares [share::by_share [dict get $data shares]]
    set gm [dict get $data gm]
    set first [lindex $shares 0]
    lappend lines {*}[title "5. Share of each rail capacitance" -] "" \
        "Each group of capacitors from one signal net to one rail, and from one signal net to another" \
        "where they share at least [format %.1f $coupling_ff] fF, was removed in turn from the layout's extracted netlist," \
        "and the ``psrr`` bench was run at ``tt`` on what remained. The" \
        "share is the real part of (full gain less gain without the group) over the full gain, so a" \
        "positive share adds to the supply gain and a negative one cancels part of it. The change is" \
        "the PSRR without the group less the full PSRR. The gain change is the magnitude of the" \
        "difference of the two supply gains at 10 kHz, and the hand figure 2 omega C / gm1 of the" \
        "largest group stands beside it, with gm1 = [format %.3f [expr {$gm * 1e6}]] uS of one side of the input" \
        "pair, from the schematic at ``tt``. The hand figure is the supply gain of a node that follows" \
        "one rail through C to the other." "" \
        [format "The full netlist gives %.2f dB at 10 kHz and %.2f dB at 1 MHz. The groups are listed below," \
            [dict get $first full_psrr_10k_db] [dict get $first full_psrr_1m_db]] \
        "largest share at 10 kHz first." ""
    set rows {}
    foreach row $shares {
        set hand ""
        if {$row eq $first} {
            set hand [format %.3e [share::hand_gain [expr {[dict get $row removed_ff] * 1e-15}] $gm 1e4]]
        }
        lappend rows [list [dict get $row group] [format %.3f [dict get $row removed_ff]] \
            [share::signed [dict get $row share_10k] 3] [share::signed [dict get $row delta_10k_db] 2] \
            [share::signed [dict get $row share_1m] 3] [share::signed [dict get $row delta_1m_db] 2] \
            [format %.3e [dict get $row change_10k]] $hand]
    }
    lappend lines {*}[share::table {Group "C (fF)" "Share 10 kHz" "Change 10 kHz (dB)" "Share 1 MHz" \
        "Change 1 MHz (dB)" "Gain change 10 kHz" "Hand 10 kHz"} $rows] ""
    set hand [share::hand_gain [expr {[dict get $first removed_ff] * 1e-15}] $gm 1e4]
    set apart [expr {abs([dict get $first change_10k] / $hand - 1) * 100}]
    lappend lines [format "The gain change of %s is %.1f %% from its hand figure, %s the 10 %% that the" \
            [dict get $first group] $apart [expr {$apart <= 10 ? "within" : "outside"}]] \
        "plan allows." ""

    # well of the floating PMOS
    set group_label "[dict get $well net]:[dict get $well rail]"
    set index [lsearch -exact [lmap row $shares {dict get $row group}] $group_label]
    if {$index < 0} {
        error "supply_study: no share of the group $group_label"
    }
    set group_row [lindex $shares $index]
    set well_ff [dict get $data well_ff]
    lassign [well_part $well_ff $group_row] fraction part_10k part_1m
    set hand [share::hand_gain [expr {$well_ff * 1e-15}] $gm 1e4]
    lappend lines {*}[title "6. Well of the floating PMOS" -] "" \
        "The n-well of ``[dict get $well instance]`` (group cell ``[dict get $well cell]``) is tied to its source, ``[dict get $well net]``," \
        "which keeps its headroom at ``sf_cold``. The well's capacitance to the substrate is taken from" \
        "the group cell extracted alone, as the capacitance from its source to the substrate, because" \
        "the amplifier's extraction folds it into ``$group_label``. The share of ``$group_label`` is split in" \
        "proportion to capacitance to give the well's part. The figures are listed below." "" \
        {*}[share::table {Figure Value} [list \
            [list "Well to substrate (fF)" [format %.3f $well_ff]] \
            [list "$group_label in the amplifier (fF)" [format %.3f [dict get $group_row removed_ff]]] \
            [list "Part of $group_label (%)" [format %.1f [expr {$fraction * 100}]]] \
            [list "Share of $group_label at 10 kHz" [share::signed [dict get $group_row share_10k] 3]] \
            [list "Well's part at 10 kHz" [share::signed $part_10k 3]] \
            [list "Share of $group_label at 1 MHz" [share::signed [dict get $group_row share_1m] 3]] \
            [list "Well's part at 1 MHz" [share::signed $part_1m 3]] \
            [list "Well's part of the gain change at 10 kHz" [format %.3e [expr {$fraction * [dict get $group_row change_10k]}]]] \
            [list "Hand 2 omega C / gm1 at 10 kHz" [format %.3e $hand]]]] ""

    # runs
    lappend lines {*}[title "7. Runs" -] "" \
        "Each figure comes from the run listed below. Commands run in the variant's copy," \
        "``build/study/supply/VARIANT``, and the folders are given from the project's root." ""
    set rows [lmap run [dict get $data runs] {
        lassign $run variant what command folder
        list $variant $what "``$command``" "``$folder``"
    }]
    lappend lines {*}[share::table {Variant Figures Command Folder} $rows 1] "" \
        "The study made [dict get $data signoff_runs] signoff runs and [dict get $data ngspice_runs] ngspice runs, one a bench" \
        "and corner of each signoff sim run and one a share or operating point."
    return $lines
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc study::main {arguments} {
    variable root
    variable folder
    variable report
    variable variants
    variable sims
    variable well
    variable signoff_runs
    variable bench_runs

    # arguments
    set path $report
    set chosen {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word eq "-report"} {
            if {$i + 1 >= [llength $arguments]} {
                error "supply_study: -report needs a path"
            }
            set path [file normalize [lindex $arguments [incr i]]]
        } elseif {[regexp {^([A-Za-z0-9_]+)=(.+)$} $word -> name patch] && $name ne "layout" && $name ne "schematic"} {
            lappend chosen $name $patch "patch $patch"
        } else {
            error "usage: tclsh sizing/supply_study.tcl ?-report PATH? ?NAME=PATCH ...?"
        }
    }
    set table $variants
    if {[llength $chosen]} {
        set table [concat [lrange $variants 0 2] $chosen]
    }
    set patches {}
    foreach {name patch description} $table {
        if {$patch ne ""} {
            lappend patches $patch
        }
    }
    set commit [commit_of $patches]

    set start [clock milliseconds]
    file delete -force $folder
    set corners [sizing::corners [file join $root signoff opamp.limits.toml]]

    # each variant in its copy
    set figures [dict create]
    set runs {}
    foreach {name patch description} $table {
        puts "supply_study: $name"
        lassign [variant $name $patch] found variant_runs
        dict set figures $name $found
        lappend runs {*}$variant_runs
    }

    # schematic, in the layout's copy
    set copy [file join $folder layout]
    set found [dict create]
    foreach {out benches corner} $sims {
        lassign [simulate $copy ${out}_schematic $benches $corner 1] values run
        set found [dict merge $found $values]
        lappend runs [list schematic [run_title $benches $corner] {*}$run]
    }
    dict set figures schematic $found

    # shares on the layout's extracted netlist
    puts "supply_study: shares"
    lassign [extract $copy opamp] netlist run
    lappend runs [list layout "extracted netlist" {*}$run]
    set share_folder [file join $copy build share]
    set rails [share::rail_table $netlist]
    set specs [share_specs [share::read_netlist $netlist] $netlist]
    set shares [share::shares $netlist tt [dict get $corners tt] psrr $share_folder $specs]
    lappend runs [list layout "shares at tt" "share::shares psrr tt build/extracted/opamp.spice" [relative $share_folder]]
    set gm [share::pair_gm [file join $copy netlist opamp.spice] tt [dict get $corners tt] [file join $share_folder pair]]
    lappend runs [list schematic "gm1 at tt" "share::pair_gm netlist/opamp.spice tt" [relative [file join $share_folder pair]]]

    # well of the floating PMOS, from its group cell alone
    set net [instance_net [file join $copy netlist opamp.spice] [dict get $well instance] [dict get $well cell] [dict get $well port]]
    if {$net ne [dict get $well net]} {
        error "supply_study: port [dict get $well port] of [dict get $well instance] is on $net, not [dict get $well net]"
    }
    lassign [extract $copy [dict get $well cell]] cell_netlist run
    lappend runs [list layout "well of [dict get $well instance]" {*}$run]
    set well_ff [expr {[well_farads $cell_netlist [dict get $well port] [dict get $well substrate]] * 1e15}]

    # report
    set data [dict create commit $commit variants $table figures $figures rails $rails shares $shares \
        gm $gm well_ff $well_ff runs $runs signoff_runs $signoff_runs \
        ngspice_runs [expr {$bench_runs + $sizing::runs}]]
    set lines [report_lines $data]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts [format "supply_study: %s written, %d signoff runs, %d ngspice runs (%d in signoff sim), %.0f s" \
        [relative $path] $signoff_runs [expr {$bench_runs + $sizing::runs}] $bench_runs \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr [regsub -all {\s*\n\s*} $message " "]
        exit 1
    }
    exit 0
}
