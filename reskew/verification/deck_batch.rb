# Runs a KLayout LVS deck once per job in ONE KLayout process.
#
# A runner (the kit's run_lvs.py, kpex's LVSRunner) starts a KLayout process per
# layout; its start-up and the loading of the deck are most of a standard cell's
# run.  Here the deck runs once per job with the script variables the runner would
# pass, given by the caller.
#
#   klayout -b -r deck_batch.rb -rd deck=<deck> -rd jobs=<file> -rd params=<k=v;k=v>
# params: the variables every job shares; jobs: one line per job, "status|k=v;k=v":
# the file the job's status goes to, then its own variables (an empty value: nil).
# A job whose deck run raises is written to its status file and the others go on.

def assign(pairs)
  pairs.split(";").each do |kv|
    k, v = kv.split("=", 2)
    eval("$#{k} = v.to_s.empty? ? nil : v")
  end
end

File.readlines($jobs).map(&:strip).reject(&:empty?).each do |line|
  status, own = line.split("|", 2)
  assign($params)
  assign(own)
  t0 = Time.now
  begin
    RBA::Macro.new($deck).run
    File.write(status, "ok #{Time.now - t0}\n")
  rescue Exception => e
    File.write(status, "failed: #{e.message}\n")
  end
end
