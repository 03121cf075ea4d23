.PHONY: flow

flow:
	sh flow/run.sh
