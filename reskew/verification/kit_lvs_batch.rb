# Runs the kit's LVS deck (sg13g2.lvs) on several cells in ONE KLayout process.
#
# run_lvs.py starts a KLayout process per layout; its start-up and the loading of
# the deck are most of a standard cell's run.  Here the deck runs once per job with
# the switches run_lvs.py passes by default (given by the caller), and the verdict
# is read from each job's own log, as from run_lvs.py's.
#
#   klayout -b -r kit_lvs_batch.rb -rd deck=<sg13g2.lvs> -rd jobs=<file> -rd params=<k=v;k=v>
# jobs: one line per cell, "input|topcell|schematic|report|target_netlist|log|status|layout_netlist"
# (layout_netlist empty: the layout is extracted; else that netlist stands for it, as run_lvs.py's
# --layout_netlist does).
# A job whose deck run raises is written to its status file and the others go on.

params = $params.split(";").map { |kv| kv.split("=", 2) }
File.readlines($jobs).map(&:strip).reject(&:empty?).each do |line|
  input, topcell, schematic, report, target, log, status, layout_netlist = line.split("|", -1)
  params.each { |k, v| eval("$#{k} = v") }
  $input, $topcell, $schematic, $report, $target_netlist, $log = input, topcell, schematic, report, target, log
  $layout_netlist = layout_netlist.to_s.empty? ? nil : layout_netlist
  t0 = Time.now
  begin
    RBA::Macro.new($deck).run
    File.write(status, "ok #{Time.now - t0}\n")
  rescue Exception => e
    File.write(status, "failed: #{e.message}\n")
  end
end
