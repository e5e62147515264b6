# Checks that signoff runs as benches
