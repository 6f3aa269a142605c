* core, extracted by Magic
