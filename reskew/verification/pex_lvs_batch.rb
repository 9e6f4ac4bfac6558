# Runs klayout-pex's own PEX-LVS deck on several cells in ONE KLayout process.
#
# kpex starts a KLayout process per cell for this step; its start-up and the
# loading of the deck were about half of each cell's extraction.  Here the deck
# runs once per cell with the same script parameters kpex passes (given by the
# caller from kpex's LVSRunner), and kpex then reads each database with --lvsdb.
#
#   klayout -b -r pex_lvs_batch.rb -rd deck=<sg13g2.lvs> -rd jobs=<file> -rd params=<k=v;k=v>
# jobs: one line per cell, "input|report|target_netlist|schematic|log".
# A cell whose deck run raises is written to its log and the others go on.

params = $params.split(";").map { |kv| kv.split("=", 2) }
File.readlines($jobs).map(&:strip).reject(&:empty?).each do |line|
  input, report, target, schematic, log = line.split("|")
  params.each { |k, v| eval("$#{k} = v") }
  $input, $report, $target_netlist, $schematic = input, report, target, schematic
  t0 = Time.now
  begin
    RBA::Macro.new($deck).run
    File.write(log, "ok #{Time.now - t0}\n")
  rescue Exception => e
    File.write(log, "failed: #{e.message}\n")
  end
end
