# sign-off of every configuration in signoff/, after building what it reads
# The configurations run side by side, each into its own log, because the
# kotsar run's system bench sets the time and the others fit beside it. The
# comparator's run is held to two cores, so the benches queued behind the
# system bench are not slowed by it.
.PHONY: signoff
signoff: all
	$(MAKE) --no-print-directory routed
	$(MAKE) --no-print-directory build/ctrl/kotsar_ctrl_routed.spice
	@mkdir -p build; status=0; pids=(); logs=(); \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  cores=(); [ "$$(basename $$config)" = comparator.toml ] && cores=(-j 2); \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config "$${cores[@]}" > $$log 2>&1 & \
	  pids+=($$!); logs+=($$log); \
	done; \
	for index in "$${!pids[@]}"; do \
	  wait $${pids[$$index]} || status=1; \
	  echo "== $${logs[$$index]}"; cat $${logs[$$index]}; \
	done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status
