# Glitch on the divider terminal count

The first terminal count was a plain NOR of counter bits Q1 and Q2, high for the two clock periods of counter state 0. At the slow corner TC also showed a pulse of about 16 ps once a division period, when the counter went from state 5 to state 3. A TSPC output falls as soon as its clock rises but rises only after its second stage has discharged, so Q2 fell before Q1 rose and both were briefly low. Retime sampled TC a full period later and FB stayed correct, but TC was no longer a single pulse. The pull-up of the TC gate now has a third series device gated by the prescaler output X, so TC can only rise while X is low, after the counter has settled. TC still falls when the counter leaves state 0, about one counter delay after X rises, so it stays high for 1.27 clock periods at the slow corner and spans the edge that launches FB.
