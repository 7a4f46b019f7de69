model: build/model/algtick.osdi

build/model/algtick.osdi: model/algtick.va
	@mkdir -p build/model
	openvaf $< -o $@
