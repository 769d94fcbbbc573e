# aramdll build
.PHONY: all
all:
